# almada_lna

almada_lna is an inductorless low-noise amplifier for the 2.4 GHz ISM band on SKY130. It sits between the antenna and the mixer of a Bluetooth-class receiver and drives the mixer's input with at least 10 dB of voltage gain. The amplifier is a cascode common-source stage whose 50 ohm input match comes from active shunt feedback, a source follower driving a feedback resistor back to the input. A common-drain buffer drives the mixer. At power-up a replica gain sensor, a switched-capacitor comparator and a 5-bit SAR in SystemVerilog set the bias current so that the stage gain gm*RL equals a ratio of unit resistors, which removes most of the gain spread of the process.

```
              IREF   ENA                       CLK   RST_N
                |     |                          |     |
           +----v-----v----+   CODE[4:0]   +-----v-----v----+
           |    lna_dac    |<--------------|     lna_cal    |--> CAL_DONE
           | DAC and bias  |               |  SAR (SV, d_cosim)
           +---+-------+---+               +--^----------+--+
               |       |                 COMP |          | SENSE_EN AZ STEP COMP_CLK
  RFIN    +----v-------|------------+     +---+----------v--+
 -------->| lna_gain --|-> lna_buf -|---->|     lna_comp     |
    |     |   ^   |    v            | RFOUT +--------^--------+
    |     |   lna_fb   (lna_core)   |              | VA VB RA RB
    |     +-------------------------+     +--------+---------+
    +-------------------------------------|     lna_sense    |
               tie while calibrating      | replicas, string |
                                          +------------------+
```

## Results

The table gives each row of the specification and of the two sign-off configurations at tt and at its worst corner or mismatch seed, with the run that holds the worst figure. On an extraction, lna_core is extracted by Magic, with wiring resistance (signoff/almada_lna_rc.toml, the nominal run of each corner) or with capacitance only (signoff/almada_lna.toml, with the mismatch seeds), and every other block is simulated on its schematic. A model row comes from the real-number model. Met says whether the worst figure meets the limit, and a stretch row gates nothing.

The table was written by `python3 tools/results_table.py` from the two runs of the fresh-clone `.ci/run` with the bleed mirror and the replicas' bleeds of doc/failures.rst (Calibrated gain at the top of the DAC at ss_hot_rlow), 45 minutes on 8 cores with exit 0, whose build/signoff/almada_lna/spec/values.csv and build/signoff/almada_lna_rc/spec/values.csv it read. After `make test`, the same command with no arguments writes the table of that run from build/signoff/. The goal cal_gain_fall_rlow_db, typical less the lowest of gain_cal_rlow's twelve seeds, read 0.545 dB there against 1.5 dB.

| Figure | tt | Worst | Where | Limit | Bench | Netlist | Met |
|---|---|---|---|---|---|---|---|
| gain | 13.828 dB | 13.073 dB | ss_hot | at least 10 dB | rf | extraction with resistance | yes |
| gain_cal_typ | 14.4717 dB | 14.4717 dB |  | none, printed, stretch | startup | extraction with capacitance | no limit |
| gain_cal_top | 14.0616 to 14.6354 dB | 14.9906 dB | ff_cold seed 4 | at most 100 dB, stretch | startup | extraction with capacitance | yes |
| gain_cal_bottom | 13.721 dB | 12.903 dB | ss_hot | at least -100 dB, stretch | startup | extraction with resistance | yes |
| gain_uncal_top | 15.5296 dB | 17.3998 dB | ff_cold | at most 100 dB, stretch | uncal | extraction with capacitance | yes |
| gain_uncal_bottom | 14.7512 dB | 12.342 dB | ss_hot_rlow | at least -100 dB, stretch | uncal | extraction with resistance | yes |
| s11 | -8.95686 dB | -6.57253 dB | ss_hot | at most -8 dB | rf | extraction with resistance | no |
| nf | 4.0477 dB | 5.03288 dB | ss_hot | at most 5 dB | rf | extraction with resistance | no |
| k | 12.6666 | 11.5175 | ss_cold | at least 1 | rf | extraction with capacitance | yes |
| delta | 0.536559 | 0.580654 | ss_hot | at most 1 | rf | extraction with capacitance | yes |
| cal_time | 1501.11 ns | 1501.12 ns | ff_cold | at most 2000 ns | startup | extraction with capacitance | yes |
| power | 23.9655 to 23.96554 mW | 23.96554 mW | tt | at most 24 mW | startup | extraction with capacitance | yes |
| iip3 | -3.30887 dBm | -3.30887 dBm | tt | at least -8 dBm, stretch | iip3 | extraction with resistance | yes |
| nf_typ | 4.0477 dB | 4.0477 dB | tt | at most 4 dB, stretch | rf | extraction with resistance | no |
| function_typ | 13.721 dB | 13.721 dB | tt | at least 10 dB | startup | extraction with resistance | yes |
| function | 13.721 dB | 12.903 dB | ss_hot | at least 10 dB | startup | extraction with resistance | yes |
| quiet | 0.0442461 mV | 0.105645 mV | ss_hot | at most 10 mV | startup | extraction with resistance | yes |
| model_agree | 0.0 dB | 0.0 dB | tt | at most 0.5 dB | model | model | yes |
| logic_bench | 0.0 | 0.0 | tt | at most 0 | logic | model | yes |
| logic_reset | 0.0 | 0.0 | tt | at most 0 | logic | model | yes |
| setup_slack | 7.501 ns | 7.501 ns | tt | at least 0 ns | flow | routed logic | yes |
| hold_slack | 0.21 ns | 0.21 ns | tt | at least 0 ns | flow | routed logic | yes |
| route_clean | 0.0 | 0.0 | tt | at most 0 | flow | routed logic | yes |
| decision_changes | 1.0 | 1.0 | tt | exactly 1 | model | extraction with capacitance | yes |
| gain_warmed | 13.268 dB | 13.073 dB | ss_hot | at least 10 dB | warmed | extraction with resistance | yes |
| nf_warmed | 4.82392 dB | 5.03288 dB | ss_hot | at most 5 dB | warmed | extraction with resistance | no |
| gain_cooled | 14.102 dB | 13.211 dB | ss_hot | at least 10 dB | cooled | extraction with resistance | yes |
| nf_cooled | 3.23654 dB | 3.56902 dB | ss_hot | at most 5 dB | cooled | extraction with resistance | yes |
| package_k | 14.7509 | 13.6069 | ff_cold | at least 1 | package | extraction with capacitance | yes |
| package_delta | 0.559873 | 0.603645 | ss_hot | at most 1 | package | extraction with capacitance | yes |
| package_gain | 0.4837 dB | 0.5091 dB | ff_cold | at most 0.5 dB | package | extraction with resistance | no |
| package_s11 | -9.66309 dB | -7.04727 dB | ss_hot | at most -8 dB, stretch | package | extraction with resistance | no |
| package_nf | 3.90887 dB | 4.86657 dB | ss_hot | at most 5 dB, stretch | package | extraction with resistance | yes |
| comp_decisions | 0.0 | 0.0 | tt | at most 0 | comp | extraction with capacitance | yes |
| gain_seeds | 14.167 to 14.748 dB | 13.713 dB | ss_hot seed 6 | at least 10 dB | rf | extraction with capacitance | yes |
| s11_seeds | -10.3722 to -9.64499 dB | -7.50077 dB | ss_hot seed 6 | at most -8 dB | rf | extraction with capacitance | no |
| nf_seeds | 3.48944 to 3.6617 dB | 4.5402 dB | ss_hot seed 6 | at most 5 dB | rf | extraction with capacitance | yes |
| settled_code | 9.0 to 13.0 | 28.0 | ss_hot_rlow seed 1 | 1 to 30 | startup | extraction with capacitance | yes |
| gain_cal_rlow |  | 13.9272 dB | ss_hot_rlow seed 10 | at least -100 dB, stretch | startup | extraction with capacitance | yes |
| code_rlow |  | 20.0 to 28.0 |  | none, printed, stretch | startup | extraction with capacitance | no limit |
| stack_headroom | 197.8 mV | 28.6 mV | ss_cold | at least 150 mV | rf | extraction with capacitance | no |
| buffer_sink_margin | 318.7 mV | 228.2 mV | ss_hot_rlow | at least 100 mV | rf | extraction with resistance | yes |
| buffer_feed_margin | 322.7 mV | 122.6 mV | ss_cold | at least 100 mV | rf | extraction with capacitance | yes |
| supply_step | 0.1465 dB | 0.3327 dB | ss_cold | at most 0.3 dB | rf | extraction with capacitance | no |
| kick | 60.266 mV | 54.9351 mV | ss_cold | at least 50 mV | startup | extraction with resistance | yes |

lna_core is drawn as a macro with pins and a LEF view, M1 as 256 fingers of 2.5 um in two rows with 0.199 ohm of source wiring (doc/layout.rst). On the extraction with wiring resistance the noise figure misses its row at ss_hot by 0.033 dB, which the folded drawing before the macro met with 4.96 dB, because the macro's VDD strap, its bias pins at the cell's edge and its guard ring's single joint each cost a little there (doc/failures.rst, Input match and noise figure of the macro at ss_hot), and the bleed, which follows IDAC at every code, costs 0.016 dB (doc/failures.rst, Calibrated gain at the top of the DAC at ss_hot_rlow). S11 misses its row at ss_hot and ss_cold (-7.44 dB), because the input device and its wiring load RFIN with more capacitance than the loop's real part can match. signoff/pending lists every row that is not met with its reason and figure, and doc/failures.rst the attempts made. doc/datasheet.rst still gives the figures of the earlier core of 128 fingers of 5 um, from the runs it names, and has not been rerun on the present drawing.

## Sign-off

`signoff` is the sign-off tool of this project and must be installed to check it. Only a last line of SIGNOFF PASS means signed off. `make test` runs three configurations. signoff/lna_core.toml checks the drawn core alone (DRC, LVS, its LEF view, extraction and its core bench, which biases it through lna_dac's schematic) and ends with SIGNOFF PASS. signoff/almada_lna.toml runs every bench at each corner of the locked limits, with the mismatch seeds, on the core extracted with capacitance only. signoff/almada_lna_rc.toml runs every bench at the nominal run of each corner on the core extracted with wiring resistance, and the rf rows (gain, S11 and noise figure) are judged there. The two run side by side, and `make test` prints their nominal gain, S11, noise figure and tone gain at every corner, and the held code and calibrated gain of each of the twelve seeds at ss_hot_rlow against typical, before their reports. Both end with SIGNOFF OPEN, because signoff/pending lists what is not met, each item with its reason and best figure, and what is not built yet.

## Use

The tools needed are ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, KLayout, GNU make, Python 3 with NumPy and pytest (and matplotlib for the datasheet's pictures), the sky130A process kit under PDK_ROOT, and signoff.

```
make typ       # the whole circuit at 27 C and 1.8 V: S-parameters, .noise and the start-up transient
make test JOBS=$(nproc)  # the tool and logic tests, then signoff run, as CI runs them
make model     # lint and compile the real-number model, then its bench at one corner (CORNER=tt)
make logic     # the self-checking lna_cal bench in Verilator and the reset test in Icarus
make flow      # lna_cal through the stock OpenROAD flow, timed slow and fast with a 5% derate
make corners   # every bench at every corner with the mismatch seeds, and a table of figures by corner
make crossings # the once-only runs outside the locked corners (doc/crossings.rst)
make datasheet # the datasheet's curves, hand prediction and model sweep, and its pictures in doc/
```

```
make layout  # draw lna_core with its LEF view and current-density table, check and extract it, print its input wiring, and run rf on the extraction at tt
```

Every target runs at most JOBS simulations at once, 4 unless it is set (`make typ JOBS=2`), and CI passes the machine's core count to `make test`. A target that simulates the core draws it first when build/layout/lna_core.gds is missing or older than its sources. The layout script needs a Python with the klayout module (PYTHON_EXE, else python3). `make cal CORNER=ss_hot` prints the trial codes, the final code and the settled gain at one corner. The Makefile checks CORNER and PDK_ROOT before it runs anything.

The receiver's chip simulation can use model/lna_model.sv in place of the transistors. Its pins are the IP's, with the supplies, IREF and the RF signals as reals, and it reads the table that the model bench writes into its run folder for the corner needed (for example build/signoff/almada_lna.sim.model/spec/model/tt/lna_model_table.txt after `make model`). It contains lna_cal, so ENA, CLK and RST_N calibrate it as they do the IP.

```
lna_model #(.TABLE("lna_model_table.txt"), .SAMPLE_RATE_HZ(40.0e9)) lna (
    .vdd(vdd), .vss(vss), .iref(iref), .rfin(rfin), .rfout(rfout),
    .ena(ena), .clk(clk), .rst_n(rst_n), .cal_done(cal_done), .code(code));
```

doc/datasheet.rst (Real-number model) gives its equation, ports and table.

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V. The integrator's package must give at most 1 nH and 0.1 ohm on VDD and at most 0.25 nH on VSS (four bonds or down-bonds in parallel), with pads of at most 200 fF. The IP carries its own damped decoupling (lna_decap) against that package. The mixer input on RFOUT must return to the IP's VSS on the die. |
| RFIN | input | 50 ohm RF input, DC-biased at M1's gate voltage (about 0.75 to 0.85 V). The board supplies the 15 pF DC block. |
| RFOUT | output | to the mixer input, 1 kohm in parallel with 70 fF behind the mixer's DC block |
| IREF | input | 20 uA reference current into the IP |
| ENA | input | enables the IP, asynchronous. Low is power-down, and a rising edge starts a calibration. ENA must rise only after VDD has settled inside 1.71 to 1.89 V with CLK running, and a calibration that starts during the supply ramp fails. |
| CLK | input | 10 MHz calibration clock |
| RST_N | input | asynchronous reset of lna_cal |
| CAL_DONE | output | high once the code is held |
| CODE[4:0] | output | the held code, for readback |

The IP operates from -40 to 85 C.

## Operation

After ENA rises, lna_cal synchronises it, holds the sensor in its settle phase for two cycles, and then runs a binary search of ten cycles, two for each bit. In each bit the comparator's preamplifier is auto-zeroed while both replica gates sit at the string centre, which is tied to RFIN. At STEP the replica gates move one unit dV/2 either side of the centre and the reference plates move k = 8 units either side, so the comparator sees gm*RL*dV less k*dV. A decision of gain above target clears the trial bit. The code is then held, the sensor and comparator are powered down, and CAL_DONE rises 15 cycles after ENA.

The code is held while the chip's temperature changes. A code found at one end of the temperature range and held at the other keeps the gain rows in either direction and the noise-figure rows wherever the corner itself meets them (gain_warmed, nf_warmed, gain_cooled and nf_cooled in Results). At ss_hot the code found at -40 C is the one found at 85 C, so nf_warmed misses there by exactly the 0.033 dB of the nf row. ENA therefore need not be cycled after a temperature change inside the range. Changes between inner temperatures are smaller and have not been simulated. This temperature window holds at the supply at which the code was found. A code held across the supply range fails the noise-figure and gain-spread rows, so ENA must be cycled after the supply has moved by more than the 40 mV of the supply-step row (supply_step).

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: lna_gain, lna_fb, lna_buf, lna_dac, lna_sense, lna_comp, lna_decap, and the wrappers lna_core and lna_analog |
| rtl/ | lna_cal and its wrapper for d_cosim |
| model/ | the real-number model of the IP |
| tb/ | the self-checking lna_cal bench (Verilator) and the reset test (Icarus) |
| flow/ | the OpenROAD flow settings and constraints of lna_cal |
| benches/ | the ngspice decks and command benches that signoff runs, the shared board source, DC block, mixer load and package (board.spice), and the crossings and datasheet configurations |
| tools/ | the S-parameter, noise-figure and IIP3 calculations, the tables of figures by corner, of results and of the seeds at one corner, and the difference between the two extractions, with tests in tests/ |
| signoff/ | the locked limits, the sign-off configuration on the capacitance-only extraction, the configuration on the extraction with wiring resistance, the core's analog configuration and the pending list |
| layout/ | the drawing script of lna_core, its picture script and the wiring-resistance reader |
| doc/ | the datasheet, its hand prediction (hand.py, a command bench of benches/datasheet.toml) and the script of its pictures, the design review table, the design failure notes, the crossing runs, the logic flow and the core layout |
