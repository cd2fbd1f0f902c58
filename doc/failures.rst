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

Noise figure with the gate resistance
-------------------------------------

With M1's distributed gate resistance entered in the benches, the first core read 4.94 dB at ss_hot on the schematic, against 4.3 dB budgeted for the schematic. M1 gave about half of F - 1, the buffer follower and its sink about a fifth, and the load and feedback resistors most of the rest. A first attempt with 96 fingers and two shorter load strips lowered the load by only 18%, because the strip heads do not shrink with the length, so the search settled two codes lower and ss_hot read 4.89 dB. M1 now has 128 fingers at the first cut's current density, the load is four unit strips in parallel with one such strip as each replica's load, the gain target k rose from 7 to 8 units, the bleed source runs at a high overdrive with 0.4 um channels, and the buffer follower is a low-threshold device in its isolated well. The worst noise figure over the five corners and six mismatch seeds is now 4.29 dB at ss_hot (rf bench, schematic).

Input match lost with the wider input device
--------------------------------------------

With 128 fingers S11 fell to -9.5 dB at ss_hot, because the real part of the input admittance was 13 mS against 20 mS while M1's capacitance added 9 mS of susceptance. Raising k to 8 raised the loop gain, which lowers the input resistance, so the feedback resistor could grow from 3.6 to 4.1 um and still give a worst S11 of -11.4 dB over the corners and seeds.

Held gain followed the supply
-----------------------------

A 40 mV supply step with the code held moved the gain by 0.92 dB at ss_cold, 0.56 dB at ss_hot_rlow and 0.33 dB at ff_cold, where the stack feed was well in saturation. At ff_cold the follower's gate-source voltage rose 1.8 mV for a 37 mV smaller drain-source voltage, which is the drain-induced barrier lowering of the low-threshold device at 0.15 um (about 45 mV/V in the kit's models, against almost none at 0.25 um). M1 in moderate inversion turned that into 5% of its current. The follower and its stack copy now use 0.25 um channels, and the stack feed and its diode are three times wider. The largest change is 0.25 dB at ss_cold.

Stack feed headroom
-------------------

The follower's bias stack must keep 150 mV of saturation margin on its PMOS feed at every code that a search visits. Three attempts were made. Widening and lengthening the feed to 200/1 um brought ss_cold from -38 to 20 mV. The follower and its copy at 0.25 um with a copy of two fingers and a feed of 300/0.5 um reached 61 mV at ss_cold, 63 mV at ss_hot_rlow and 107 mV at ss_hot. A follower of 250/0.3 um with a 0.8 pF coupling capacitor reached 67 mV at ss_cold and 113 mV at ss_hot_rlow, but the noise figure rose to 4.84 dB at ss_hot, and at tt the follower gate still drifted after CAL_DONE, so M1's current differed from the held value by more than 2%. That attempt was withdrawn. The margin is limited by the stack itself. At ss_cold and 1.71 V, VG2B is M1's gate-source voltage (about 0.85 V) plus the follower copy's threshold (about 0.65 V for the low-threshold device at 0.25 um), which leaves about 0.2 V for the copy's overdrive, the feed's saturation voltage (about 0.1 V) and the margin. The row stays open with its best figure, and the supply-step row, which the margin protects, is met.

Buffer bias at the edge of saturation
-------------------------------------

The buffer sink kept 18 mV above its saturation voltage at ss_hot and its gate-bias feed -32 mV at ss_cold. The sink is now 75/1 um at a lower overdrive, the follower MB a low-threshold device, and the diode that sets the RFOUT level is eight fingers of 4/1 um, so RFOUT sits near 0.6 V. The least margins are 240 mV for the sink at ss_hot and 123 mV for the feed at ss_cold.

Quiet row blind to ringing
--------------------------

The 1.5 fC kick gave only 4.3 mV peak-to-peak at RFOUT, so quiet_mv measured the drift of the held bias rather than the decay of the kick. The kick is now 25 fC into the pin, which gives 55 mV in the first 2 ns, and a straight line through the two halves of the quiet window is removed before the peak-to-peak is taken.

Package stability with a shared ground bond
-------------------------------------------

The first package bench returned the mixer load and the second S-parameter port to the board's ground. The 0.25 nH VSS bond then carried both the input and the output returns, S12 reached 0.26 near 12.6 GHz and K fell to 0.43, whatever the decoupling. The mixer is on the integrator's die, so its load and port 2 now return to the IP's VSS, and K with the package is above 11 at every corner.

Search at the top of the DAC at ff_hot_low
------------------------------------------

At the crossing ff_hot_low (ff, 1.71 V, 85 C) the search ran to code 31 on the schematic and the gain settled 1.4 dB under typical. The fast devices' output conductance at 85 C lowers the cascode's output resistance to about 770 ohm at code 20, so the stage cannot reach k = 8 there, and the replicas read the same loss. Three attempts were made: a bleed of 64 IDAC and then of 80 IDAC, to raise the load's DC level, and a cascode at 0.25 um. None moved the code from 31, and the 0.25 um cascode raised the noise figure at ss_hot to 4.45 dB, so all were withdrawn. The case is recorded in doc/crossings.rst and listed in signoff/pending.

Resized core failed DRC
-----------------------

After the layout table took the new sizes, DRC found met2 and met3 spacing errors between the RFIN route to RFB's lower head and RFB's upper head. The shorter RFB brought its upper head down beside M1's gate frame, 0.16 um from the RFIN route. The route now stops 0.45 um short of the upper head.

Extraction with wiring resistance in the benches
------------------------------------------------

With lna_core extracted with wiring resistance, one rf run took about six minutes and the start-up run several times longer, which the mismatch seeds at five corners cannot afford in CI. That extraction also lumps each finger's gate poly at its centre, 3.2 times the distributed resistance, and read 5.28 dB of noise figure at ss_hot. The sign-off configuration then simulated the capacitance-only extraction with the distributed gate resistance and the RFIN wiring as an estimate. Note that the 5.28 dB was read with the same estimate added on top of the extraction with resistance, which counted the gate and the RFIN wiring twice.

The sign-off configuration now simulates the extraction with wiring resistance again, because the rf rows are judged on it, and no estimate is added to it. Only on the core's schematic do the command benches add M1's distributed gate resistance. At ss_hot the rf bench reads 5.05 dB of noise figure and -8.03 dB of S11, and at tt 4.19 dB and -10.47 dB. The nf and nf_warmed rows stay open in signoff/pending. The benches were made fast enough for this extraction as described under Run time on the extraction with wiring resistance.

Quiet kick too small on the extracted core
------------------------------------------

The 25 fC kick gave 45.3 mV at RFOUT at ss_hot on the extracted core, under the 50 mV that the quiet row needs, because the wiring capacitance at the input and the output lowers the first response. The kick is now 33 fC, which gives 59.5 to 63.9 mV over the corners with 21 to 22 mV peak-to-peak at the pin.

Peak power while calibrating
----------------------------

The supply power peaks while the search tries its highest code, because each replica runs a fixed fraction of the stage current beside the stage itself. With quarter-scale replicas the first trial at tt (code 16) drew 31.1 mW between clock edges: 8.96 mA in the stage's load and bleed, 4.47 mA in the two replicas, 1.98 mA in the buffer, 1.34 mA in the follower and 0.46 mA in the DAC. The clock edge that ends the trial adds about 1.5 mW for about a nanosecond, and that edge set the printed peak of 32.6 mW. Three attempts were made. Each was run as ``signoff sim signoff/almada_lna.toml startup --corner tt --samples 0`` on the extracted core, and with ``--samples 6`` for the mismatch seeds.

RFOUT is not read while calibrating, so the first attempt turned the buffer sink off while SENSE_EN is high, with VSINK pulled to VSS and its 40 uA feed opened by a switch. An NMOS switch starved the feed, because VSINK sits near 1.06 V, and the held power fell to 20.85 mW. With a PMOS switch the peak fell to 28.97 mW. The sink bias then needs about 50 ns to recharge its 1.5 pF from 40 uA after SENSE_EN falls, so the buffer is not ready at CAL_DONE and the held power, read from 1.95 to 2.0 us, fell from 22.18 to 22.06 mW. The attempt was withdrawn.

The second attempt scaled the replicas to an eighth of lna_gain, with a load of two RL strips in series (8 RL), so that gm*RL, the current density and every drain voltage stay those of the stage. The peak is 28.56 mW at tt. The held and trial codes are unchanged at all five corners, and over the five corners and six seeds the calibrated gain lies between 13.54 and 14.60 dB, 0.80 dB below and 0.26 dB above its typical value. This change is kept.

On the six mismatch seeds at tt the peak still lies between 30.1 and 37.8 mW. The highest is a seed whose search tries code 24, where the stage alone draws 13.1 mA, the follower 1.4 mA and the DAC 0.5 mA, about 27 mW at 1.8 V before the replicas, the buffer and the clock edge. The third attempt added the buffer cut of the first to the eighth-scale replicas. It read 24.9 mW at tt and 24.8 to 32.7 mW on the seeds, with the same late return of the buffer (22.03 mW held), and was withdrawn. M1's current while calibrating follows the trial code, because the cascode gate and the follower's gate feed share VG2B in the drawn core, so the seeds stay listed in signoff/pending with their best figure.

Start-up run time
-----------------

The start-up run must stay under 60 s of CPU at tt. Its transient spends about half of its time in the calibration, where each clock edge costs about a hundred time points while the bridges, switches and latches settle, and half in the 160 ns of the quiet and tone windows, where the 2.44 GHz tone at reltol 1e-4 takes steps of about 25 ps and a third of the steps are rejected. About three quarters of the time goes to the evaluation of the transistor models. Note that the 10 ps tick source does not force a point every 10 ps, but without it the kick read 62.32 against 62.13 mV, so it stays. The CPU times below are the user and system time that ``/usr/bin/time -v`` gives for ``signoff sim signoff/almada_lna.toml startup --corner tt --samples 0``, which includes the extraction of lna_core, or for ``ngspice -b`` on a copy of the run deck where stated. They move by about 10% with the load of the machine, and the 72 s of an earlier run was not reproduced (43.1 and 47.2 s for the tree before these changes).

The first attempt solved the circuit matrix with KLU in place of the default sparse solver. On a copy of the run deck the transient took 32.1 s against 38.6 s, and every figure agreed to the printed digits except cal_peak_mw, 32.585 against 32.592 mW, because the peak's sample falls on another time point. Run twice at the same time as a copy of the tree before this change and the eighth-scale replicas, the start-up run took 40.3 and 36.8 s against 43.1 and 47.2 s, and a last run of the final tree took 41.3 s. KLU is kept.

The second attempt spent fewer points where no RF figure is read, each on a copy of the run deck. The calibration was run at the default tolerance (reltol 1e-3) up to 1.95 us and continued at 1e-4 through ``stop when`` and ``resume``, but ngspice keeps the tolerance of the start of the run after a resume, and the tone gain read 14.077 against 14.343 dB. A maximum step of 10 ns made the run slower (37.2 s) and its quiet measurement failed, and a tone started at 2.09 us saved 1 s of 32 s. All three were withdrawn.

The third attempt restored ngspice's default trtol of 7 (``set xtrtol=7``), which the simulator lowers to 1 whenever the deck holds an XSPICE device such as the d_cosim logic. The transient took 22.6 s against 39.7 s, but the tone gain read 14.060 against 14.337 dB, so the tighter step is needed for the tone, and the attempt was withdrawn.

On the extraction with wiring resistance the start-up run takes 237 s of CPU at tt, and the 60 s target is open in signoff/pending.

Search at the top of the DAC at ss_hot_rlow with 2.5 um fingers
---------------------------------------------------------------

With M1, M4 and their copies moved to fingers of 2.5 um, the search at ss_hot_rlow ran to code 31 on the schematic and the gain there read 13.6 dB. The 2.5 um width bin needs about a fifth more current than the 5 um bin for the same gm at ss and 85 C. At those currents the bleed reference (its 2 um diode at 48 times the bleed's density) ran out of overdrive, so VBP fell to 0.18 V and the bleed stopped following IDAC. The load then carried the extra current, OUT fell to 0.83 V at code 26 and M4 left saturation, and the sensor's margin peaked at -4 mV, short of the target at every code (the model bench's sweep). Two changes that were tried did not help, a DAC diode of 22 fingers that raised every bias by 12/11 and a bleed of 64 IDAC, because both left the bleed's density where it was. The bleed source was doubled to 24 fingers of 8 um with its reference and the replicas' bleeds scaled with it, and the DAC's base was raised from 15 to 21 units. The schematic now settles at code 5 at ff_cold, 11 at tt, 9 at ss_hot and 23 at ss_hot_rlow (the rf bench with ``--schematic``).

Run time on the extraction with wiring resistance
-------------------------------------------------

The extraction with wiring resistance holds about 16,000 resistors on 1,700 nodes, or 4,301 circuit equations in a held-code deck. On it the iip3 bench ran the whole start-up at reltol 1e-4 on the default solver, and the model bench solved its 32-code sweep on the default solver, and each was recorded running past signoff's 30-minute time-out. Three changes were made.

Every .op, .ac, .sp and transient of the command benches is solved with KLU, which the preamble in benches/ngspice_run.py sets, and .noise alone with the default solver, because KLU does not support it. ngspice 45 switches the solver within one session. ``option sparse`` before the noise analysis and ``option klu`` after it take effect at the next analysis, and ``reset`` returns to the deck's ``.options klu``. Note that ``option klu`` followed by ``reset`` does not switch, because the reset reloads the deck's options. The plain decks set ``.options klu`` themselves. On the rf bench's held-code session at ss_hot the default solver alone gave every printed figure to the same digits and the S-parameters to within 1e-9, in 34 s against 14 s of CPU for the session and 15 s against 5 s for the .sp.

The rf bench runs the operating point, the gain, the noise, both supply steps and the stack feed at the highest trial code in one session, where alterparam moves the supply and the code. The package bench keeps four sessions, because the ideal supplies, the package and the S-parameter ports are different circuits.

The iip3 bench calibrates with the start-up transient and then runs the two tones for 100 ns on a deck with the held code, read from 50 to 100 ns after the tones start as before. The old deck's steps averaged about 15 ps in its window, because its 5 ps tick forced no point, and the interpolation onto the 5 ps grid moved the third-order products. On the capacitance-only extraction at tt, without the gate estimate, the old deck read -2.11 dBm, the same deck with steps of at most 10 ps read -2.84 dBm, and the held-code deck reads -2.83 dBm with steps of at most 10 ps and -2.82 dBm with 5 ps. The held-code deck therefore limits its steps to 10 ps and has no tick. Note that the datasheet's -1.8 dBm came from the old deck. Within the window the products still move by about 1 dB with its start between 30 and 50 ns, and they settle to -3.08 dBm after about 250 ns.

The table gives the wall and CPU time of ``signoff sim signoff/almada_lna.toml BENCH --corner ss_hot --samples 0`` with ``/usr/bin/time``, extraction included, before and after these changes, with up to three runs at once on 8 cores. The iip3 bench was run at tt, where its row is judged. The iip3 and model benches were not run again before the changes, and their entries are the earlier records. The two pairs of start-up times were taken at different loads of the machine, and the start-up deck was not made faster.

.. list-table:: Run time by bench on the extraction with wiring resistance
   :header-rows: 1

   * - Bench
     - Before, wall and CPU
     - After, wall and CPU
     - ngspice CPU after
   * - startup
     - 199 s, 199 s and 253 s, 253 s
     - 228 s, 229 s and 264 s, 264 s
     - 220 s and 256 s
   * - rf
     - 120 s, 120 s
     - 86 s, 86 s
     - 80 s
   * - uncal
     - 11 s, 10 s
     - 8 s, 8 s
     - not printed
   * - iip3 at tt
     - over 30 minutes
     - 259 s, 260 s
     - 252 s
   * - model
     - over 30 minutes
     - 762 s, 762 s
     - 754 s
   * - warmed
     - 125 s, 124 s
     - 86 s, 87 s
     - 80 s
   * - cooled
     - 97 s, 96 s
     - 65 s, 65 s
     - 59 s
   * - package
     - 104 s, 105 s
     - 96 s, 95 s
     - 89 s

The calibration transient takes 60 to 69 s of each command bench. In the model bench the code sweep takes 147 s and the five two-tone runs 82 to 136 s each, of which the device evaluation and the matrix factorisation take about equal shares.

Input match lost on the extraction with wiring resistance
---------------------------------------------------------

With M1 redrawn as one row of 256 fingers of 2.5 um, the rf bench on the extraction with wiring resistance read S11 of -5.7 dB, a noise figure of 5.20 dB and 13.3 dB of gain at ss_hot, against -11.5 dB, 4.38 dB and 14.6 dB on the schematic (``signoff sim`` of the rf bench at ss_hot, nominal, on a copy of the configuration with ``parasitics = "rc"``). The row of short fingers is about 200 um long, and RFIN's wiring capacitance rose from 104 to 394 fF, D1's from 214 to 437 fF and OUT's from 127 to 210 fF (doc/layout.rst, Results). The input reads 37 - j47 ohm at 2.37 GHz. Three attempts were made, each judged by the same run at ss_hot.

The first attempt cut the wiring capacitance of the drawing. M1 was folded into two rows of 128 fingers that share a gate bar, RFIN was fed from RFB's head by a short neck, and the VSS plates were kept off the gate frame, D1 and OUT. RFIN fell to 222 fF, D1 to 277 fF and OUT to 159 fF, and ``signoff sim signoff/almada_lna_rc.toml rf --corner ss_hot`` read S11 of -6.80 dB, a noise figure of 4.97 dB and 13.3 dB of gain. The folded drawing is kept.

The second attempt raised RFB from 4.1 to 5.0 and 6.0 um on the single row, which moved S11 to -4.99 and -4.41 dB, because the input's real part was already under 50 ohm.

The third attempt lowered RFB to 3.3 and 2.7 um on the single row. S11 read -6.62 and -7.58 dB, but the noise figure rose to 5.30 and 5.39 dB, so a shorter RFB trades the noise-figure row for the match. RFB stays at 4.1 um.

In the fresh-clone ``.ci/run`` at the commit that folded M1, S11 reads -6.81 dB at ss_hot and -7.77 dB at ss_cold on the extraction with wiring resistance and -7.72 dB at ss_hot on the capacitance-only extraction, and the noise figure meets its row at every corner, with 4.97 dB at ss_hot. signoff/pending lists the S11 rows.

Quiet kick under its row on the redrawn core
--------------------------------------------

On the redrawn core with wiring resistance the 33 fC kick gave 49.4 mV of first response at RFOUT at tt, under the 50 mV that the kick row asks (``signoff sim`` of the startup bench at tt, extracted layout), because the larger input capacitance takes more of the charge. The kick was raised to 39 fC, still small-signal, and the kick row is met at every corner of the fresh-clone run.

Model bench past its time-out in make test
------------------------------------------

In a fresh-clone ``.ci/run`` the model bench on the extraction with wiring resistance ran past signoff's 30-minute time-out at four of the five corners, so the model_agree and decision_changes rows of signoff/almada_lna_rc.toml had no value there. ``make test`` ran both sign-off configurations at once, each with as many runs as the machine has cores, so 16 ngspice runs shared 8 cores, and the CPU time of each run doubled. At ss_cold the calibration transient took 152 s and the code sweep 573 s of CPU, against 60 to 69 s and 147 s with up to three runs at once (Run time on the extraction with wiring resistance). ``make test`` now gives five eighths of the cores to the configuration on the extraction with wiring resistance and the rest to the other, so that no run waits for a core.

With the cores shared, the next fresh-clone ``.ci/run`` still ran past the time-out at ff_cold. There every operating point of the sweep needs gmin stepping, and the noise analysis, which must use the default solver, took about 26 s for its operating point against 3.6 s with KLU. In series, the sweep took 914 s of CPU and the three two-tone runs about 205 s each (``signoff sim signoff/almada_lna_rc.toml model --corner ff_cold`` alone on the machine). The model bench now simulates the noise at the even codes, the top code and the calibrated code, and interpolates its logarithm between them, which stays within 0.04 dB of the density simulated at every code in that run's tables at tt, ss_hot, ss_hot_rlow and ss_cold. The sweep skips the direct iterations before gmin stepping, and it runs beside the two-tone runs, each on one thread. The same command then took 1,087 s of wall time and 1,780 s of CPU, and the calibrated gain, code and noise figure read as before.

RFIN pin at the cell's edge
---------------------------

The first macro drawing took RFIN from RFB's upper head down to the cell's lower edge on a 2 um foot of met2 to met4, with RFB moved to the right of it, and put RFIN's label and pin at the foot. RFIN's wiring from the pin to the ends of M1's gate poly then read 2.89 ohm against 0.83 ohm, and its wiring capacitance 228 fF against 222 fF (``$PYTHON_EXE layout/wiring.py`` after ``signoff extract signoff/lna_core.toml lna_core``, extracted layout). The cause is the neck from the gate frame down to RFB, a 0.8 um met2 strip of about 12 um that crosses the D1 band, M4's lower half, the ring and the lower OUT band. With the pin at the frame's centre, the neck lies in the feedback path in series with RFB's 350 ohm. With the pin at the edge, it lies in series with the input, which at about 0.1 dB of noise figure for each ohm of gate wiring costs about 0.2 dB at ss_hot, where the noise-figure row had 0.03 dB to spare. A neck on met4 was not drawn, because it needs via2 and via3 fields at both ends, each cut of 3.4 ohm, and the lower strap leaves 0.4 um between the D1 band and the VSS plate for the upper field. The pin stays at the frame's centre on met2, and signoff/pending lists it (rfin_pin) for the input network's redesign, which moves the neck and RFB.

Current density of the macro
----------------------------

The first run of the current-density table stopped the drawing with D1, FS, VDD and VSS above half of the limit at code 31 and 85 C. MP's columns (0.47 mA a column) and the sinks' columns (0.47 mA in M3's, 0.28 mA in MS's) carried it on met1 and met2 strips of 0.26 um, at 0.64 of the limit. Their strips between two gates were widened to 0.4 um for MP and 0.6 um for the sinks, while the end columns stay narrow, because a wider end strip came within 0.14 um of the gate frame's joiner and failed met1 and met2 spacing in both DRC decks. The OUT link of 1 um carried M4's lower half, 7.95 mA, and its via3 fields at the bands had room for six cuts, at 0.79 to 1.16 of the limit. The link is 2.5 um wide, both OUT bands carry met4 from the link (the lower one over its first third, the upper one as far as RL), and the link's current passes into the bands on met4, without a via3 field of its own. The D1 link of 1 um had six via3 cuts for the 2.55 mA between the D1 bands, at 0.89 of the limit, and is 2 um wide. M1's source current reached the VSS rail through the ring's right side, a met2 and met3 strip of 1.34 um, at 3.3 times the half limit, and now runs down a trunk of its own. The table's worst figure is now 0.47 (doc/layout.rst, Current density).

The wider links and the met4 on the OUT bands raised OUT's wiring capacitance from 159 to 169 fF and D1's from 277 to 280 fF. An OUT band of 2 um in place of the met4 read 168 fF. A run of the rf bench at ss_hot on the extraction with wiring resistance with the links at their old widths and no met4 on the bands read 0.03 dB more gain and 0.004 dB less noise figure than the drawing with them (``signoff sim signoff/almada_lna_rc.toml rf --corner ss_hot --samples 0``, extracted layout, each on a copy of the drawing).

Input match and noise figure of the macro at ss_hot
---------------------------------------------------

On the extraction with wiring resistance at ss_hot, the rf bench read 13.09 dB of gain, a noise figure of 5.017 dB and S11 of -6.60 dB on the macro, against 13.31 dB, 4.964 dB and -6.81 dB on the folded drawing before it (``signoff sim signoff/almada_lna_rc.toml rf --corner ss_hot --samples 0``, extracted layout, on this machine for both drawings). Each change was taken back alone on a copy of the drawing and run the same way, to find where the difference comes from.

* The VDD strap of 6 um on met3 and met4 lowers the wiring between the VDD pin and RL's upper heads from 1.88 to 0.67 ohm. With the earlier rail of 2.5 um on met3 alone, the same drawing read 0.10 dB more gain, 0.024 dB less noise figure and S11 0.07 dB better. The rail's resistance was in series with RL, which the replicas' loads do not copy, so the folded drawing's gain and noise figure were flattered by supply wiring that the current density does not allow.
* The bias pins at the cell's edge put the wiring of VCAS, VBP, VTAIL, VSINK and VBB between the pins and the gates, which the earlier labels on the gate frames left out. With every label back on its frame the same drawing read 0.028 dB less noise figure and S11 0.12 dB better. VCAS now leaves at the left edge where both halves of M4 meet (5.0 ohm to M4's gates against 11.2 ohm from the lower edge, and 4.6 ohm on the folded drawing's label), and VBP's riser is 1.2 um wide on met2 and met3 (17.6 ohm to MP's gates against 23.3 ohm, and 13.1 ohm on the folded drawing).
* The guard ring's joint at one point puts the ring's met1 between M1's body and VSS. With the ring joined to the trunk along its whole right side the same drawing read 0.010 dB less noise figure, and widening the ring's sides on met1 took the body's resistance to VSS from 8.3 to 7.5 ohm. Widening its upper and lower sides too would have put VSS under the OUT bands and raised OUT's capacitance to 182 fF.
* The tap row and the dummy poly each moved the figures by under 0.005 dB.

The noise figure at ss_hot therefore misses its row by 0.017 dB on the macro, and signoff/pending lists it with the figure of the run that signs it off. The input network's redesign, with its target of 4.8 dB at ss_hot, is where the margin is won.

Calibrated gain at the top of the DAC at ss_hot_rlow
----------------------------------------------------

At ss_hot_rlow the search ran to code 31 on many mismatch seeds, and there the stage was past its gain peak. On the extraction with wiring resistance, ``signoff sim signoff/almada_lna_rc.toml startup --corner ss_hot_rlow --samples 12`` ended at code 31 on the nominal run and on eight of the twelve seeds, and the tone gain of seeds 7 and 9 read 11.86 and 11.75 dB, 1.84 and 1.95 dB under the 13.70 dB of tt. On the capacitance-only extraction the same seeds read 13.21 and 13.11 dB against 14.44 dB at tt. A code sweep of the schematic at ss_hot_rlow (the operating point with the sensor settled and stepped, as in the model bench) showed a sensor margin below zero at every code but 24 to 26, where it reached 0.7 mV, with replica B's cascode out of saturation from code 28. Two faults left the stage and its replicas short of headroom at the top codes.

* The bleed's reference mirror, two nfet_01v8 of 4/1 um, left saturation as VBP fell with the code (0.28 V at code 31 against a saturation voltage of 0.46 V), so the bleed stopped following IDAC (4.2 mA at code 31 against 5.5 mA once the mirror was saturated). The load carried the difference, OUT fell to 0.72 V, and M4 kept 0.24 V against its 0.22 V saturation voltage.
* Each replica's bleed passed a PMOS switch whose source sat near 1.28 V, so the replica's bleed source was in triode and 14% short of an eighth of the stage's. The replica whose gate steps up sits about 0.1 V below the stage's output at STEP, and its cascode left saturation first.

The mirror is now 48/1 um in twelve fingers, and the replicas' bleeds are switched at their gates, with no device in series. Each change alone was run in the same sweep: the mirror alone gave a margin of at most 3.1 mV and -4.3 mV at code 31, the gate switch alone at most 3.1 mV and -4.6 mV at code 31. Together the margin is 3.8 mV at code 24, 8.7 mV at code 28 and 7.5 mV at code 31. The same twelve seeds now end at codes 20 to 28 with wiring resistance, at 13.10 to 13.66 dB against 13.72 dB at tt (the same ``signoff sim`` command, and the startup bench at tt). In the fresh-clone ``.ci/run`` they end at codes 20 to 28 on the capacitance-only extraction too, at 13.93 to 14.57 dB against 14.47 dB at tt, 0.545 dB at most under it (the rows gain_cal_rlow and code_rlow).

The bleed now follows IDAC at ss_hot too, where the narrow mirror had already left saturation at the held code, and the bleed's noise adds to M1's. At ss_hot on the extraction with wiring resistance the noise figure reads 5.033 dB against 5.017 dB and S11 -6.57 dB against -6.60 dB (``signoff sim signoff/almada_lna_rc.toml rf --corner ss_hot --samples 0`` on both trees). Between the fresh-clone ``.ci/run`` before the change and the one after it, four other figures moved the wrong way, by amounts that were not analysed further: the gain change for a 40 mV supply step at ss_cold, already over its row, from 0.320 to 0.333 dB on the capacitance-only extraction and from 0.310 to 0.323 dB with wiring resistance, S11 at ss_cold with wiring resistance from -7.50 to -7.44 dB, the gain change with the package at ff_cold from 0.508 to 0.509 dB, and the held power at tt from 23.91 to 23.97 mW, still under its row. Two other changes were tried in the sweep and not kept. A cascode bias of its own, a copy of one M4 finger at its density above a resistor, lowered D1 to about 0.37 V and made the margin rise with the code, but it stayed below zero at every code, because M1's current at a given code fell by about 5% with its drain voltage. A bleed of 64 IDAC read margins of up to 11.8 mV, but it raised the bleed at the held code at ss_hot by 43%, and its noise figure was not run.
