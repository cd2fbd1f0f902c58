Design failures
===============

Each entry gives what failed on the way to the first working circuit, its cause and the fix. Figures come from the benches of signoff/almada_lna.toml, run with signoff on the schematic, at the corner named.

Follower bias stack out of headroom
-----------------------------------

With M2 and its stack copy as nfet_01v8 at L 0.15 um, both devices needed about 0.85 V of VGS at the planned current density at tt, so VG2B sat near 1.7 V and left about 0.1 V for the PMOS feed. The cause is the threshold of the short nfet_01v8, which is near 0.7 V in the kit's models. M2 and its copy were changed to nfet_01v8_lvt, still in an isolated p-well with the body on the source. The rf bench now prints 173 mV of headroom at tt, but -31 mV at ss_hot_rlow and -20 mV at ss_cold, where the feed leaves saturation. The calibration still converges there, so the fault is listed as open, not fixed.

Model check stops the simulation
--------------------------------

An nfet_01v8 of w=4 um, l=1 um and nf=2 stopped ngspice with "Dsub is negative" from the kit's binned model. The same device as one finger of 4 um simulates, so the mirrors use single fingers at that size.

Tone gain read low
------------------

The first start-up bench read 10.8 dB where the waveform showed 14 dB. The DFT over the window picked up the 0.8 V bias of RFIN, because the integration of a large constant against a cosine is not exact on the simulator's time points. The mean of each signal is now removed over the window before the DFT.

Numerical floor in the two-tone run
-----------------------------------

At the default relative tolerance the two-tone output showed a floor of spurious lines about 54 dB below the tones, level with the third-order products, so tools/iip3.py refused the run. The floor falls by more than 40 dB at reltol 1e-4, and the two-tone deck sets that tolerance.

Sensor switches too weak at ss_cold
-----------------------------------

The tie from the string centre to RFIN and the replica gate switches sit near 0.8 V. At ss_cold a plain nfet_01v8 there has little overdrive and the PMOS is off, so 0.4 uA of string imbalance dropped 9 mV across the tie switch. The switches are now low-threshold NMOS with PMOS, 4 um each and 10 um on the tie.

Follower gate settles too slowly after a code step
-------------------------------------------------

At ff_cold the rf bench stopped because M1's current at the operating point differed from the transient's held value by 3.7%. The follower gate was fed through 20 kohm, and the loop through CC multiplies CC by the loop gain, so the gate still drifted some hundred nanoseconds after each code step and after CAL_DONE. The search then judged the replicas at a shifted RFIN. RB was lowered to about 5 kohm, still more than 20 RL, and the difference is now under 1%.

Command benches in another simulator mode
-----------------------------------------

The rf bench found code 0 at ff_cold where the start-up deck found code 6. signoff runs its decks with HSPICE compatibility for all files (ngbehavior=hsa), and the command benches ran ngspice without it. In that mode the kit's nfet_01v8_lvt model evaluated about 0.1 V lower in threshold, so the two benches simulated different circuits. benches/ngspice_run.py now gives every command deck the same settings.

Noise figure over 5 dB at ss_hot
--------------------------------

The first core read 5.42 dB at ss_hot, with M1 giving about 70% of the output noise and the buffer 15%. Because the calibration fixes gm1*RL, only a lower RL raises gm1. RL was lowered from 156 to 105 ohm, M1 widened from 48 to 72 fingers so that its gate voltage stays in moderate inversion, the buffer sink lengthened to 2 um and the buffer follower widened. The noise figure is now 4.92 dB at ss_hot and 3.91 dB at tt, at 15.3 mW at tt.

S-parameter sweep short of 20 GHz
---------------------------------

A decade sweep ends on the last grid point below its stop frequency, so a sweep to 20 GHz ended at 19.95 GHz and tools/sparams.py refused the stability band. The sweep now stops at 25 GHz.

Comparator headroom and switch speed
------------------------------------

Auto-zero sets the preamplifier's input common mode at its output level, about 0.9 V, where a plain nfet_01v8 pair ran out of headroom at ss and -40 C. The pair is now nfet_01v8_lvt. Minimum-size auto-zero switches did not settle within the 50 ns phase at ss and -40 C and gave two wrong decisions on the comparator bench, and 2 um switches settle to under 1 uV.
