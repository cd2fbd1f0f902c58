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

## Results at the typical corner

The figures below come from `signoff run signoff/almada_lna.toml` at tt (27 C, 1.8 V), simulated on the schematic with junction areas and estimated wire loads, before the core was drawn. The benches now simulate the extracted core, and doc/layout.rst gives the rf figures that it reads.

| Figure | Value | Specification | Run |
|---|---|---|---|
| Calibrated tone gain, RFIN to mixer input | 14.01 dB | at least 10 dB | startup, schematic |
| Small-signal gain at the held code | 14.10 dB | at least 10 dB | rf, schematic |
| S11, worst from 2.40 to 2.48 GHz | -15.3 dB | -8 dB or better | rf, schematic |
| Noise figure at 2.44 GHz | 3.91 dB | at most 5 dB, 4 dB stretch | rf, schematic |
| Least Rollett K, 0.1 to 20 GHz | 6.25 | above 1 | rf, schematic |
| Largest abs(Delta), 0.1 to 20 GHz | 0.35 | below 1 | rf, schematic |
| Calibration time after ENA | 1501 ns | at most 2000 ns | startup, schematic |
| Power with the code held | 15.3 mW | at most 24 mW | startup, schematic |
| RFOUT peak-to-peak after a kick, no input | 0.35 mV | at most 10 mV | startup, schematic |
| IIP3, two tones at 2.44 and 2.46 GHz | -3.5 dBm | -8 dBm or better (stretch) | iip3, schematic |
| Held code | 10 | between 1 and 30 | startup, schematic |

The start-up run takes about 19 s of CPU on one thread at tt. Over the five corners with six mismatch seeds each, the calibrated tone gain lies between 13.24 and 15.05 dB, 1.03 dB above and 0.77 dB below its typical value against the 1.5 dB allowed. At the code held fixed from tt, the gain spreads from 11.76 to 16.24 dB over the same corners (the uncal bench). Both come from the same signoff run on the schematic.

## Sign-off

`signoff` is the sign-off tool of this project and must be installed to check it. It runs every bench of signoff/almada_lna.toml at each corner of the locked limits and holds each figure to the specification. Only a last line of SIGNOFF PASS means signed off. Until every part is built the run ends with SIGNOFF OPEN, and signoff/pending lists each row and part that is not met or not built, with its reason and best figure.

## Use

The tools needed are ngspice 45 with d_cosim, Verilator, GNU make, Python 3 with NumPy and pytest, the sky130A process kit under PDK_ROOT, and signoff.

```
make typ     # the whole circuit at 27 C and 1.8 V: S-parameters, .noise and the start-up transient
make test    # the tool and logic tests, then signoff run, as CI runs them
```

`make cal CORNER=ss_hot` prints the trial codes, the final code and the settled gain at one corner.

```
make layout  # draw lna_core, check and extract it, print its input wiring, and run rf on the extraction at tt
```

The layout script needs a Python with the klayout module (PYTHON_EXE, else python3).

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| RFIN | input | 50 ohm RF input, DC-biased at M1's gate voltage (about 0.75 to 0.85 V). The board supplies the 15 pF DC block. |
| RFOUT | output | to the mixer input, 1 kohm in parallel with 70 fF behind the mixer's DC block |
| IREF | input | 20 uA reference current into the IP |
| ENA | input | enables the IP, asynchronous. Low is power-down, and a rising edge starts a calibration. |
| CLK | input | 10 MHz calibration clock |
| RST_N | input | asynchronous reset of lna_cal |
| CAL_DONE | output | high once the code is held |
| CODE[4:0] | output | the held code, for readback |

## Operation

After ENA rises, lna_cal synchronises it, holds the sensor in its settle phase for two cycles, and then runs a binary search of ten cycles, two for each bit. In each bit the comparator's preamplifier is auto-zeroed while both replica gates sit at the string centre, which is tied to RFIN. At STEP the replica gates move half a unit dV/2 either side of the centre and the reference plates move k = 7 units either side, so the comparator sees gm*RL*dV less k*dV. A decision of gain above target clears the trial bit. The code is then held, the sensor and comparator are powered down, and CAL_DONE rises 15 cycles after ENA.

The code is held while the chip's temperature changes. A code found at -40 C and held at 85 C keeps 11.2 dB of gain but raises the noise figure to 5.26 dB at ff_cold (the warmed bench), so ENA must be cycled after the chip has warmed from the cold end of its range towards the hot end. Smaller temperature changes have not been simulated.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: lna_gain, lna_fb, lna_buf, lna_dac, lna_sense, lna_comp, and the wrappers lna_core and lna_analog |
| rtl/ | lna_cal and its wrapper for d_cosim |
| benches/ | the ngspice decks and command benches that signoff runs, and the comparator's block bench |
| tools/ | the S-parameter, noise-figure and IIP3 calculations, with tests in tests/ |
| signoff/ | the locked limits, the configuration, the core's analog configuration and the pending list |
| layout/ | the drawing script of lna_core, its picture script and the wiring-resistance reader |
| doc/ | the design review table, the design failure notes and the core layout |
