Design review
=============

The table keeps the faults found by reviewing the plan before design, and the cases of a second reading of the plan (22 to 24). Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A name in parentheses is a key of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 30 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - The needed bias spans about 3:1 from ff_cold to ss_hot_rlow, so a linear 5-bit DAC either misses a corner or puts more than 0.5 dB in one LSB.
     - M1 in moderate inversion, B of 15 units, one LSB budgeted. Codes settle from 4 (ff_cold) to 19 (ss_hot_rlow).
     - startup and rf print the code at every corner. The model bench's code sweep is pending (model)
   * - 2
     - serious
     - M1's gate bias came from the follower and its copy outside the loop, so M1 and the replicas ran at different currents.
     - The string centre is tied to RFIN through 1 kohm and a switch while SENSE_EN is high.
     - rf prints M1's and a replica's current at every corner. Cal spread goals
   * - 3
     - serious
     - Replica outputs and reference taps sit at common modes that no single pair takes, and a level shift puts a gm ratio into the target.
     - Switched-capacitor subtraction onto an auto-zeroed preamplifier in lna_comp.
     - comp bench, row comp_decisions at every corner (steps of both signs, common-mode shifts)
   * - 4
     - serious
     - No static replica step worked against mismatch, preamplifier range and replica cut-off.
     - Offsets are stored in the settle phase and dV of about 29 mV is applied only at STEP.
     - startup on 6 mismatch seeds at every corner (gain_cal rows and goals)
   * - 5
     - serious
     - The follower stack needed nearly all of 1.71 V at ss_cold.
     - Isolated p-well follower, and a low-threshold follower after the nfet_01v8 version failed (see the failures note). Headroom is still negative at ss_cold and ss_hot_rlow.
     - rf prints stack_headroom_mv. Listed as open in the failures note
   * - 6
     - serious
     - The DC sensor does not see the output, cascode or buffer poles, which moved the RF gain at ss_hot.
     - Output node kept small, cascode sized for its pole, bias feeds above 20 RL.
     - rf gain at every corner. Cal spread goals
   * - 7
     - serious
     - A noise figure from the pin gain reads wrong away from an exact match.
     - F = 1 + S_in / (4 k 290 50) with the source and mixer load noiseless.
     - tests/test_noise_figure.py: 50 ohm shunt 3.01 dB, 26 ohm shunt 4.66 dB
   * - 8
     - minor
     - A substrate follower loses at least 1.6 dB to body effect.
     - The buffer follower sits in an isolated p-well with its body on RFOUT.
     - rf and startup gain at every corner
   * - 9
     - minor
     - At high codes and ss_hot the cascode output left saturation and the search could turn non-monotonic.
     - VCAS is VG2B, which follows IDAC.
     - startup trial codes at every corner. The code sweep is pending (model)
   * - 10
     - minor
     - Taps one unit either side gave a reference step of k*dV/2, a target 6 dB low.
     - One unit is dV/2 and the reference taps are k = 7 units either side of the centre.
     - function_typ and cal rows at tt
   * - 11
     - minor
     - With ENA low several nodes floated.
     - Every bias node is pulled to its off rail, IREF is shunted, RFIN and RFOUT are clamped.
     - power-down run at ff and 85 C is pending (crossings)
   * - 12
     - minor
     - An ENA glitch or a stopped clock left lna_cal out of step with the analog.
     - ENA low clears lna_cal asynchronously and its release passes a two-flip-flop synchroniser.
     - tests/test_lna_cal.py (60 ns glitch restarts, ENA low with no clock clears)
   * - 13
     - minor
     - ngspice's S-parameter ports are DC-coupled and pulled the bias.
     - 10 nF DC blocks inside the ports, and rf fails when M1's current differs from the transient's by more than 2%.
     - rf bench
   * - 14
     - minor
     - A fine step over the whole start-up made CI too long.
     - The fine step is forced only in the quiet and tone windows.
     - startup takes about 19 s of CPU at tt, and the whole of .ci/run took 221 s on 8 cores
   * - 15
     - minor
     - The first trials of the search drew too much power with half-scale replicas.
     - Quarter-scale replicas. Cal_peak_mw is printed beside the power row.
     - startup (cal_peak_mw is instantaneous and reaches 29 mW at ff_cold, above the 24 mW design target)
   * - 16
     - serious
     - A DC block in series with RFB gave a negative input conductance at low frequency.
     - RFB is DC-coupled.
     - rf prints k_min_lf from 10 MHz
   * - 17
     - serious
     - A gate feed through 10 kohm settled too slowly with the board block.
     - Gone with finding 16. M1's gate is driven through RFB.
     - startup gain taken after CAL_DONE. Rf current check
   * - 18
     - minor
     - The sensor budget left out frozen noise, M1-to-replica mismatch and the StrongARM offset.
     - 1 pF of MIM on each replica gate and a preamplifier gain of 11 to 18. The noise terms are estimates, since devices are silent in a transient.
     - cal spread goals on mismatch seeds
   * - 19
     - minor
     - Code 0 at 0.9 times the ff_cold need contradicted a two-code margin.
     - The check is a settled code between 1 and 30.
     - startup and rf codes. The code sweep is pending (model)
   * - 20
     - minor
     - With a series DC block the follower source floated in power-down.
     - Clamps on RFIN and RFOUT driven from ENA low.
     - power-down run is pending (crossings)
   * - 21
     - minor
     - Charge injection stored when the gates leave the centre during auto-zero.
     - Break before make: AZ falls 50 ns before STEP moves the gates and plates.
     - tests/test_lna_cal.py checks the phase order. Benches/comp.sp
   * - 22
     - serious
     - Capacitance-only extraction leaves out M1's gate resistance and the source wiring, which add about 0.6 to F at 85 C.
     - M1's gates are contacted at both ends, and lna_core is extracted with wiring resistance and simulated in every bench (signoff/lna_core.toml, doc/layout.rst). Magic lumps each finger's gate poly at its centre, which puts 6.2 ohm in series with M1's gate, and the noise figure at ss_hot is still over its row.
     - rf on the extracted core at every corner, layout/wiring.py. pending (almada_lna:spec:nf, almada_lna:spec:s11)
   * - 23
     - serious
     - quiet_mv taken with a coarse step cannot show a growing RF oscillation.
     - The quiet window has its own 10 ps step and starts with a 1.5 fC current kick into RFIN, so a loop that does not decay fails the 10 mV row.
     - startup quiet row
   * - 24
     - serious
     - A code calibrated cold and held while the chip warms can leave the gain below 10 dB.
     - No change so far. The bias is not constant-current, so M1's current rises with temperature and the gain falls by about 0.6 dB at tt.
     - warmed and cooled benches, held to 10 dB and 5 dB at four corners
