Design review
=============

The table keeps the faults found by reviewing the plan before design, the cases of a second reading of the plan (22 to 24), the findings of the review of the first circuit and of its fixes (25 to 39), those of the review of the drawn core and of the plan's changes for it (40 to 55), those of the review of the core on the extraction with wiring resistance (56 to 68), and a fault found by a mismatch run (69). Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A name in parentheses is a key of signoff/pending.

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
     - startup and rf print the code at every corner. The model bench sweeps the code at every corner and prints the gain step of one code at the calibrated code (lsb_db)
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
     - Isolated p-well follower, and a low-threshold follower after the nfet_01v8 version failed (see the failures note). The feed keeps 61 mV at ss_cold against 150 mV.
     - rf row stack_headroom (pending, with three attempts in the failures note)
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
     - model bench row decision_changes: one sign change of the sensor decision over the 32 codes at every corner
   * - 10
     - minor
     - Taps one unit either side gave a reference step of k*dV/2, a target 6 dB low.
     - One unit is dV/2 and the reference taps are k = 7 units either side of the centre.
     - function_typ and cal rows at tt
   * - 11
     - minor
     - With ENA low several nodes floated.
     - Every bias node is pulled to its off rail, IREF is shunted, RFIN and RFOUT are clamped.
     - power-down run at ff, 1.89 V and 85 C (doc/crossings.rst)
   * - 12
     - minor
     - An ENA glitch or a stopped clock left lna_cal out of step with the analog.
     - ENA low clears lna_cal asynchronously and its release passes a two-flip-flop synchroniser.
     - tests/test_lna_cal.py (60 ns glitch restarts, ENA low with no clock clears), and the logic bench row logic_bench (a glitch and a reset in each half period of a search, ENA low with the clock stopped)
   * - 13
     - minor
     - ngspice's S-parameter ports are DC-coupled and pulled the bias.
     - 10 nF DC blocks inside the ports, and rf fails when M1's current differs from the transient's by more than 2%.
     - rf bench
   * - 14
     - minor
     - A fine step over the whole start-up made CI too long.
     - The fine step is forced only in the quiet and tone windows, and the start-up deck solves with KLU.
     - startup takes 37 to 41 s of CPU at tt on the extracted core with its extraction, under the 60 s target (doc/failures.rst, Start-up run time). Three fresh clones' .ci/run took 15.7 to 17.6 minutes on 8 cores (69 to 83 minutes of CPU) with the model, logic and flow benches and their planted faults, of which the faults took about 8 minutes
   * - 15
     - minor
     - The first trials of the search drew too much power with half-scale replicas.
     - Eighth-scale replicas with a load of 8 RL. Cal_peak_mw is printed beside the power row.
     - startup (cal_peak_mw is instantaneous, 34.4 mW at tt with wiring resistance against the 30 mW design target, and up to 36.3 mW on the tt seeds (pending, cal_peak_power))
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
     - startup and rf codes, and the model bench's code sweep at every corner
   * - 20
     - minor
     - With a series DC block the follower source floated in power-down.
     - Clamps on RFIN and RFOUT driven from ENA low.
     - power-down run at ff, 1.89 V and 85 C (doc/crossings.rst)
   * - 21
     - minor
     - Charge injection stored when the gates leave the centre during auto-zero.
     - Break before make: AZ falls 50 ns before STEP moves the gates and plates.
     - tests/test_lna_cal.py and the logic bench check the phase order. Benches/comp.sp
   * - 22
     - serious
     - Capacitance-only extraction leaves out M1's gate resistance and the source wiring, which add about 0.6 to F at 85 C.
     - M1's gates are contacted at both ends. The core's extraction with wiring resistance (signoff/lna_core.toml) gives 1.5 ohm of RFIN wiring and 0.56 ohm of source wiring (layout/wiring.py), and lumps the gate poly at each finger's centre, 3.8 ohm or 3.2 times the distributed value. The benches simulate the extraction with resistance, with no estimate added to it, and read 5.05 dB at ss_hot.
     - rf on the extracted core at every corner and seed. pending (nf, nf_warmed)
   * - 23
     - serious
     - quiet_mv taken with a coarse step cannot show a growing RF oscillation.
     - The quiet window has its own 10 ps step and starts with a 1.5 fC current kick into RFIN, so a loop that does not decay fails the 10 mV row.
     - startup quiet row
   * - 24
     - serious
     - A code calibrated cold and held while the chip warms can leave the gain below 10 dB.
     - With the wider M1, the higher k and the quieter buffer, a code found at one end of the range keeps at least 12.2 dB and at most 4.80 dB at the other end on the extracted core. The README states that the held code serves the whole range in both directions.
     - warmed and cooled benches, rows gain_warmed, nf_warmed, gain_cooled and nf_cooled at four corners
   * - 25
     - serious
     - The noise figure had no room for the layout: 4.92 dB at ss_hot and 5.02 dB on a mismatch seed, before M1's gate resistance.
     - M1 at 128 fingers with the load at four unit strips, k raised to 8, a quieter bleed and buffer, and M1's gate resistance entered in the benches as an estimate. Worst 4.29 dB at ss_hot on the seeds, schematic.
     - rf rows nf and nf_seeds (six seeds at every corner). The extracted rows are pending (layout)
   * - 26
     - serious
     - The stack feed left saturation at ss_hot_rlow and ss_cold, so a 40 mV supply step moved the held gain by up to 0.9 dB.
     - The follower and its copy at 0.25 um, which removes the drain-induced barrier lowering that moved M1's gate with the supply, and a wider feed. The supply step moves the gain by at most 0.25 dB. The feed keeps 61 mV, not 150 mV, at ss_cold.
     - rf rows supply_step and stack_headroom (stack_headroom is pending with three attempts, doc/failures.rst)
   * - 27
     - serious
     - With the package's bond wires and no on-chip decoupling, K fell to 0.04 at ff_cold.
     - lna_decap, an undamped MIM bank and a MIM bank in series with res_high_po strips, Q near 1 at the bond-wire resonance. The mixer load returns to the IP's VSS.
     - package bench rows package_k, package_delta and package_gain at every corner
   * - 28
     - serious
     - The quiet row could not see a sustained ringing, since the kick gave only 4.3 mV at RFOUT.
     - A 25 fC kick that gives about 55 mV in the first 2 ns, printed as kick_mv, and quiet_mv with the straight-line drift removed.
     - startup rows quiet and kick
   * - 29
     - minor
     - The buffer's sink and its gate-bias feed sat at the saturation edge at ss_hot and ss_cold.
     - MB a low-threshold device, MS at 75/1 um, RFOUT near 0.6 V. Least margins 240 mV (sink, ss_hot) and 123 mV (feed, ss_cold).
     - rf rows buffer_sink_margin and buffer_feed_margin
   * - 30
     - serious
     - No row read the settled code.
     - A row holds the start-up code between 1 and 30 on the mismatch seeds at every corner. Codes settle from 9 to 23.
     - startup row settled_code
   * - 31
     - serious
     - The measurement tests passed wrong code (band edges only, the median noise density, unordered frequencies, unequal tones).
     - Cases with an in-band S11 peak, an off-centre noise density, falling and repeated frequencies and unequal tones, and the IIP3 script takes a power for each tone. Each wrong version is a deliberate test bug in tests/mutants/ that the new cases catch.
     - tests/test_mutants.py, tests/test_sparams.py, tests/test_noise_figure.py, tests/test_iip3.py
   * - 32
     - minor
     - Pending rows quoted stale figures, the headroom was printed at the held code only, and the uncal row's description did not match its bench.
     - signoff/pending quotes the figures of the runs named in it, the rf bench prints the headroom at the highest trial code, and the uncal bench holds the code that tt settles to (15), as the locked description says.
     - signoff/pending, rf, uncal
   * - 33
     - minor
     - A wrong corner or PDK_ROOT destroyed results or ran on a default, a bench outside signoff stopped with a KeyError, and helper values were printed unlabelled.
     - The Makefile checks CORNER and PDK_ROOT before anything runs, command benches stop with a plain message outside signoff, and helper values carry units in their names.
     - make cal CORNER=nokit, PDK_ROOT unset (run by hand)
   * - 34
     - minor
     - The board source, DC block and mixer load were written out in five benches, and reasons repeated on every device.
     - benches/board.spice holds the source, block, mixer load and package, and lna_sense gives shared reasons once on the group label.
     - reading
   * - 35
     - serious
     - MS at its first overdrive needed RFOUT above 0.85 V, which left nothing for the buffer gate's feed.
     - As for 29: MS at a lower overdrive and a low-threshold MB.
     - rf row buffer_feed_margin
   * - 36
     - serious
     - More gm1 from current density would have raised the stack current and VG2B.
     - The extra gm1 comes from M1's width (128 fingers at the first cut's density), and the follower copy runs at a lower density of two fingers.
     - rf rows supply_step and stack_headroom
   * - 37
     - serious
     - A damped decap shared with a 1 nH VSS bond put about 5.5 ohm into M1's source and load return.
     - The package is 0.25 nH on VSS, stated in the README's Ports table as a requirement, and the undamped part of lna_decap carries the in-band return.
     - package row package_gain (at most 0.33 dB)
   * - 38
     - moderate
     - The lower RL alone left ss_hot at about 4.46 dB with the gate resistance.
     - The buffer's share fell with the low-threshold MB and the longer, lower-gm MS, and the bleed's with a 0.4 um channel at high overdrive.
     - rf row nf_seeds on the extracted core, not yet run on the extraction with resistance
   * - 39
     - minor
     - The gate-resistance estimate used the total width and left out the loop's weighting.
     - Rsh Wf / (12 L nf) with one finger's width, entered 1.3 times, by the command benches on the core's schematic only (benches/ngspice_run.py).
     - rf benches
   * - 40
     - serious
     - On the extraction with wiring resistance the first drawn core read 5.05 dB of noise figure and -8.03 dB of S11 at ss_hot, where the capacitance-only extraction with a gate estimate read 4.53 dB and -9.45 dB.
     - M1 redrawn as 256 fingers of 2.5 um, folded into two rows that share a gate bar, with a centre-fed gate frame (Magic's lumped gate 1.00 ohm), its source wiring at 0.199 ohm, M4 in segments along M1. No estimate is added to an extraction. The rf rows are judged on the extraction with wiring resistance in signoff/almada_lna_rc.toml, where the noise figure meets its row at every corner. RFIN's wiring capacitance is 222 fF against 104 fF on the earlier row, and S11 is open at ss_hot and ss_cold (almada_lna_rc:spec:s11).
     - almada_lna_rc rows gain, s11 and nf at the nominal run of every corner
   * - 41
     - serious
     - The core's own bench fed its bias pins from copies that are not the DAC's.
     - benches/core.py biases the extracted core through lna_dac's schematic at the code that the rf bench holds at that corner, with VCAS tied to VG2B as lna_analog ties them, and prints M1's current summed over its fingers beside the rf bench's, which the corner's parameters of signoff/lna_core.toml hold from a named run.
     - signoff/lna_core.toml, row core_m1_current (M1's current within 2% of the rf bench's at tt, ss_hot and ff_cold)
   * - 42
     - serious
     - The M1 drain band and the bleed's and tail's columns run near the kit's average current limit, and VDD reaches the core on one met3 rail.
     - Every wire and via is sized for the currents of code 31 at 85 C, at most half of the limit. layout/lna_core.py records each column, band, link, plate, trunk and strap with its current, prints the worst fraction of each net and stops above one half. VDD runs on a 6 um strap of met3 and met4, and M1's source current on a 6 um VSS trunk of met2 to met4.
     - the layout script's density table, printed by every build of the GDS and by make layout (doc/layout.rst, Current density)
   * - 43
     - serious
     - The core has no pin geometry at its edge and no LEF view.
     - Every port but RFIN has pin geometry at the cell's edge on met2, met3 or met4, and the layout script writes a LEF view. RFIN's pin stays at the gate frame's centre, because a way out to the edge put the neck in series with the input (rfin_pin).
     - signoff's lef check in signoff/lna_core.toml; pending (rfin_pin)
   * - 44
     - moderate
     - No tap row between M1 and the bleed's n-well, the guard ring is M1's source, and the rows end with no dummy gates.
     - A row of substrate taps between the upper D1 band and MP's n-well, joined to the guard ring. The ring meets VSS at one point, a met1 tab to the VSS trunk, and M1's sources reach VSS through their plate alone. Floating dummy poly stands off both ends of every segment of M1 and M4. The joint at one point costs 0.010 dB of noise figure at ss_hot against a ring joined along its side (doc/failures.rst, Input match and noise figure of the macro at ss_hot).
     - DRC, LVS and extraction of signoff/lna_core.toml; the rf rows on the extraction with wiring resistance
   * - 45
     - serious
     - At ff_hot_low the search runs to code 31, and M1's current follows the trial code while calibrating, because the cascode and the follower share VG2B.
     - Open. VCAS is not yet a bias of its own (crossings, cal_peak_power).
     - pending (crossings, cal_peak_power)
   * - 46
     - serious
     - The warmed and cooled benches read no S11.
     - Open (held_code_s11).
     - pending (held_code_s11)
   * - 47
     - serious
     - The model's agreement compares the model with the table that it was built from.
     - Open (model_agreement).
     - pending (model_agreement)
   * - 48
     - moderate
     - Six of ten bugs planted in copies of the bench scripts survived the tests.
     - Known-answer tests for the arithmetic of the package, model and logic benches, with unequal values in both orders and garbled inputs, and each of the six bugs as a patch in tests/mutants that a test catches. The noise factor refuses a source resistance that is zero or negative.
     - tests/test_package_bench.py, tests/test_model_bench.py, tests/test_logic_bench.py, tests/test_noise_factor.py, tests/test_mutants.py
   * - 49
     - minor
     - make typ, make cal and make model stopped on a fresh clone until make layout had run, and the results were prose.
     - The targets depend on the drawn GDS, which is redrawn when the script or a subcircuit that it reads changes. Every target runs at most JOBS simulations at once, 4 unless it is set. The README opens with a results table that tools/results_table.py writes from one named run.
     - a fresh clone's make typ JOBS=2, which drew the core and exited 0 in 3 min 53 s; tests/test_results_table.py
   * - 50
     - serious
     - The ESD protection on RFIN must be sized before the input match is re-centred.
     - Open. lna_esd is not built (lna_esd).
     - pending (lna_esd)
   * - 51
     - serious
     - An RC-triggered rail clamp with a single 1 us trigger is on at ENA.
     - Open (lna_esd).
     - pending (lna_esd)
   * - 52
     - serious
     - With the stage cut while sensing, it needs about 35 ns to recover after SENSE_EN falls.
     - Open. The stage is not yet cut while sensing (cascode_bias).
     - pending (cascode_bias)
   * - 53
     - serious
     - On the extraction with wiring resistance the model sweep and the two-tone run ran past signoff's time-out, and the spec group took 53 minutes.
     - KLU for every .op, .ac, .sp and transient, the default solver for .noise alone, the two tones in a 100 ns window on a held-code deck, rf in two sessions, the model's cubic term at three codes and its noise at the even codes, each command bench's CPU time printed (cpu_s), and the cores of make test shared between the two configurations. The start-up runs on the seeds still cost too much on that extraction, so the sign-off configuration stays on capacitance only and a second configuration runs every bench's nominal on the extraction with wiring resistance, side by side in CI, with the nominal difference printed at every corner.
     - CI wall time, cpu_s of each command bench, rusage in the start-up log, make test
   * - 54
     - moderate
     - The kit fits nfet_01v8 per width bin, so copies at 5 um fingers do not copy M1 at 2.5 um.
     - Every copy of M1 and M4 (replicas and the DAC's stack copy) takes their 2.5 um finger and L 0.15 um. The 2.5 um bin needs about a fifth more current at ss and 85 C, so the bleed source was doubled and the DAC's base raised to 21 units (doc/failures.rst).
     - tests/test_fingers.py
   * - 55
     - minor
     - Each ohm in M1's source costs about 18% of gain outside the loop.
     - M1's source wiring is 0.199 ohm from every finger to the VSS pin, read from Magic's network.
     - make layout prints m1_source_ohm (layout/wiring.py)
   * - 56
     - serious
     - S11 at ss_hot reads -6.81 dB on the extraction with wiring resistance: about 1.34 pF of input capacitance and a loop that lags 55 degrees at OUT leave the input admittance too little real part.
     - Open. The input network is to be redesigned for the admittance budget, and the rf bench to print Yin, L and the lags (input_network).
     - pending (almada_lna_rc:spec:s11, input_network)
   * - 57
     - serious
     - The fold put 222 fF on RFIN, 277 fF on D1 and 160 fF on OUT, against budgets of 100, 140 and 80 fF.
     - make layout now prints the wiring capacitance of RFIN, D1 and OUT (layout/wiring.py). The macro reads 222.5, 279.6 and 168.6 fF, and the budgets are open (input_network).
     - make layout's wiring table; pending (input_network)
   * - 58
     - serious
     - The noise figure has no room for the RFIN protection.
     - Open (lna_esd, input_network).
     - pending (lna_esd, input_network)
   * - 59
     - moderate
     - The rf bench reads S11 with 50 ohm on RFOUT, not with the mixer's input.
     - Open (input_network).
     - pending (input_network)
   * - 60
     - moderate
     - .ci/run installs Python packages with pip into the system's Python, which a distribution's own Python refuses.
     - Open (ci_pip). .ci/run passes on these machines, where python3 is a separate installation.
     - pending (ci_pip)
   * - 61
     - minor
     - stack_headroom is marked out of reach on the shared VG2B node, before the planned cascode bias exists.
     - Open until VCAS has a generator of its own (cascode_bias). lna_core now has the VCAS port.
     - pending (cascode_bias)
   * - 62
     - moderate
     - The held power at tt reads 23.9 mW against the 24 mW row, and the calibration peak in pending quoted another extraction's figure.
     - Open (held_power, cal_peak_power).
     - pending (held_power, cal_peak_power)
   * - 63
     - serious
     - The protection multiplies F - 1 by about 1.2 to 1.25 at ss_hot.
     - Open (lna_esd, input_network).
     - pending (lna_esd, input_network)
   * - 64
     - serious
     - The revised window of the die-side admittance cannot be reached with the folded core's loop.
     - Open (input_network).
     - pending (input_network)
   * - 65
     - moderate
     - The protected S11 was read at two planes with two allowances, and only at 2.44 GHz.
     - Open (lna_esd, input_network).
     - pending (lna_esd, input_network)
   * - 66
     - moderate
     - OUT's devices and wiring alone exceed its lag target at ss_hot.
     - Open (input_network).
     - pending (input_network)
   * - 67
     - serious
     - At 10 MHz the loop is still partly closed, so the admittance there is not G0, and G0 is short rather than the loop gain.
     - Open (input_network).
     - pending (input_network)
   * - 68
     - serious
     - The diodes of finding 50 hold 0.55 pF at RFIN, which the noise-figure row cannot carry.
     - Open (lna_esd, input_network).
     - pending (lna_esd, input_network)
   * - 69
     - moderate
     - At ss_hot_rlow most seeds searched to code 31, past the stage's gain peak, and two settled 1.84 and 1.95 dB under typical with wiring resistance.
     - Bleed mirror kept in saturation, replica bleeds switched at their gates.
     - rows gain_cal_rlow and code_rlow, twelve seeds
