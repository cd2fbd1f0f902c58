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

The figures below come from `signoff sim signoff/almada_lna.toml` runs of the benches named. They simulate the drawn core (lna_core) as extracted by Magic with capacitance only, with M1's distributed gate resistance and the RFIN wiring added as an estimate (benches/board.spice), and every other block on the schematic with junction areas. The worst figure is the worst over the five corners of the locked limits, and for the rows marked with seeds also over six mismatch seeds at each corner. The table was last run with the eighth-scale replicas and the KLU solver in the start-up deck, as `signoff sim signoff/almada_lna.toml startup rf comp package uncal iip3 warmed cooled --samples 0` at the five corners and `signoff sim signoff/almada_lna.toml startup rf --samples 6`.

| Figure | tt | Worst, where | Specification | Bench |
|---|---|---|---|---|
| Calibrated tone gain, RFIN to mixer input | 14.34 dB | 13.54 dB, ss_cold seed 1 | at least 10 dB | startup, seeds |
| Small-signal gain at the held code | 14.42 dB | 13.70 dB, ss_cold seed 1 | at least 10 dB | rf, seeds |
| S11, worst from 2.40 to 2.48 GHz | -12.0 dB | -8.76 dB, ss_hot seed 1 | -8 dB or better | rf, seeds |
| Noise figure at 2.44 GHz | 3.67 dB | 4.69 dB, ss_hot seed 1 | at most 5 dB, 4 dB at tt (stretch) | rf, seeds |
| Least Rollett K, 0.1 to 20 GHz | 13.2 | 11.0, ss_cold | above 1 | rf |
| Largest abs(Delta), 0.1 to 20 GHz | 0.47 | 0.51, ss_hot | below 1 | rf |
| Least K with the package | 17.6 | 14.3, ff_cold | above 1 | package |
| Gain change with the package | 0.37 dB | 0.38 dB, ff_cold | at most 0.5 dB | package |
| Gain change for a 40 mV supply step, code held | 0.15 dB | 0.26 dB, ss_cold | at most 0.3 dB | rf |
| Calibration time after ENA | 1501 ns | 1501 ns | at most 2000 ns | startup |
| Power with the code held | 22.1 mW | | at most 24 mW at tt | startup |
| Peak power while calibrating | 28.6 mW | 37.8 mW, tt seed | under 30 mW at tt (design target) | startup |
| RFOUT after the quiet kick, first 2 ns | 62.0 mV | 59.4 mV, ss_cold | at least 50 mV | startup |
| RFOUT peak-to-peak 30 to 60 ns after the kick | 0.03 mV | 0.07 mV, ff_cold | at most 10 mV | startup |
| IIP3, two tones at 2.44 and 2.46 GHz | -1.8 dBm | | -8 dBm or better (stretch) | iip3 |
| Held code | 15 | 7 to 21 | between 1 and 30 | startup, seeds |

Over the five corners with six mismatch seeds each, the calibrated tone gain lies between 13.54 and 14.60 dB, 0.80 dB below and 0.26 dB above its typical value against the 1.5 dB allowed. At the code held fixed from tt (15), the gain spreads from 12.64 to 15.81 dB over the same corners (the uncal bench). The start-up run takes 37 to 41 s of CPU at tt with the extraction of the core, under its 60 s target (doc/failures.rst, Start-up run time). The same benches on the schematic alone, before the core was drawn, read 15.0 dB of gain, -13.6 dB of S11 and 3.48 dB of noise figure at tt, and 4.29 dB of noise figure at ss_hot on the worst seed. doc/layout.rst gives the figures of the core extracted with wiring resistance, which Magic's lumped gate poly makes pessimistic.

## Sign-off

`signoff` is the sign-off tool of this project and must be installed to check it. It runs every bench of signoff/almada_lna.toml at each corner of the locked limits and holds each figure to the specification. Only a last line of SIGNOFF PASS means signed off. Until every part is built the run ends with SIGNOFF OPEN, and signoff/pending lists each row and part that is not met or not built, with its reason and best figure.

## Use

The tools needed are ngspice 45 with d_cosim, Verilator, GNU make, Python 3 with NumPy and pytest, the sky130A process kit under PDK_ROOT, and signoff.

```
make typ     # the whole circuit at 27 C and 1.8 V: S-parameters, .noise and the start-up transient
make test    # the tool and logic tests, then signoff run, as CI runs them
make corners # every bench at every corner with the mismatch seeds, and a table of figures by corner
make crossings # the once-only runs outside the locked corners (doc/crossings.rst)
```

```
make layout  # draw lna_core, check and extract it, print its input wiring, and run rf on the extraction at tt
```

The layout script needs a Python with the klayout module (PYTHON_EXE, else python3). `make cal CORNER=ss_hot` prints the trial codes, the final code and the settled gain at one corner. The Makefile checks CORNER and PDK_ROOT before it runs anything.

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V. The integrator's package must give at most 1 nH and 0.1 ohm on VDD and at most 0.25 nH on VSS (four bonds or down-bonds in parallel), with pads of at most 200 fF. The IP carries its own damped decoupling (lna_decap) against that package. The mixer input on RFOUT must return to the IP's VSS on the die. |
| RFIN | input | 50 ohm RF input, DC-biased at M1's gate voltage (about 0.75 to 0.85 V). The board supplies the 15 pF DC block. |
| RFOUT | output | to the mixer input, 1 kohm in parallel with 70 fF behind the mixer's DC block |
| IREF | input | 20 uA reference current into the IP |
| ENA | input | enables the IP, asynchronous. Low is power-down, and a rising edge starts a calibration. |
| CLK | input | 10 MHz calibration clock |
| RST_N | input | asynchronous reset of lna_cal |
| CAL_DONE | output | high once the code is held |
| CODE[4:0] | output | the held code, for readback |

The IP operates from -40 to 85 C. The held code serves a temperature change across the whole range in either direction: a code found at one end keeps the gain and noise-figure rows at the other end (the warmed and cooled benches). Changes between inner temperatures are smaller and have not been simulated.

## Operation

After ENA rises, lna_cal synchronises it, holds the sensor in its settle phase for two cycles, and then runs a binary search of ten cycles, two for each bit. In each bit the comparator's preamplifier is auto-zeroed while both replica gates sit at the string centre, which is tied to RFIN. At STEP the replica gates move one unit dV/2 either side of the centre and the reference plates move k = 8 units either side, so the comparator sees gm*RL*dV less k*dV. A decision of gain above target clears the trial bit. The code is then held, the sensor and comparator are powered down, and CAL_DONE rises 15 cycles after ENA.

The code is held while the chip's temperature changes. A code found at -40 C and held at 85 C keeps at least 12.2 dB of gain and at most 4.80 dB of noise figure (ff_cold), and a code found at 85 C and held at -40 C keeps at least 14.3 dB and at most 3.16 dB (the warmed and cooled benches at four corners, on the extracted core). ENA therefore need not be cycled after a temperature change inside the range.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: lna_gain, lna_fb, lna_buf, lna_dac, lna_sense, lna_comp, lna_decap, and the wrappers lna_core and lna_analog |
| rtl/ | lna_cal and its wrapper for d_cosim |
| benches/ | the ngspice decks and command benches that signoff runs, the shared board source, DC block, gate-resistance estimate, mixer load and package (board.spice), and the crossings configuration |
| tools/ | the S-parameter, noise-figure and IIP3 calculations, with tests in tests/ |
| signoff/ | the locked limits, the configuration, the core's analog configuration and the pending list |
| layout/ | the drawing script of lna_core, its picture script and the wiring-resistance reader |
| doc/ | the design review table, the design failure notes, the crossing runs and the core layout |
