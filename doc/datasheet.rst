almada_lna datasheet
====================

almada_lna is an inductorless low-noise amplifier for the 2.4 GHz ISM band on SKY130, for a Bluetooth-class receiver. It takes the antenna signal through a 50 ohm input and drives the mixer's input with at least 10 dB of voltage gain. The amplifier is a cascode common-source stage whose input match comes from active shunt feedback, a source follower driving a feedback resistor back to the input, after LNA_B of J. M. H. M. Dores, "LNA for a 2.4 GHz ISM Receiver" (MSc dissertation, Instituto Superior Técnico, 2010), chapter 4. A common-drain buffer drives the mixer. At power-up the IP calibrates its own gain: a replica gain sensor, a switched-capacitor comparator with a StrongARM latch and a 5-bit SAR set the bias current so that the stage gain gm*RL equals a ratio of unit resistors.

Block diagram
-------------

::

               IREF   ENA                       CLK   RST_N
                 |     |                          |     |
            +----v-----v----+   CODE[4:0]   +-----v-----v----+
            |    lna_dac    |<--------------|     lna_cal    |--> CAL_DONE
            | DAC and bias  |               |   5-bit SAR    |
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

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Function
   * - lna_gain
     - cascode common-source stage, M1 of 128 fingers with a bleed source, load RL of four unit strips
   * - lna_fb
     - source follower in an isolated p-well and the feedback resistor RFB, which set the input resistance
   * - lna_buf
     - source follower to the mixer input
   * - lna_dac
     - 5-bit binary-weighted bias DAC from IREF, the follower, cascode and buffer biases, power-down clamps
   * - lna_sense
     - two eighth-scale replicas of lna_gain, the resistor string and the tie of its centre to RFIN
   * - lna_comp
     - auto-zeroed preamplifier on switched capacitors, StrongARM latch and SR latch
   * - lna_cal
     - the SAR and the phase sequencer, synthesised standard cells
   * - lna_decap
     - damped supply decoupling against the package's bond wires

lna_gain, lna_fb and lna_buf form lna_core, which is drawn (doc/layout.rst).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.8 V supply and ground
   * - RFIN
     - input
     - 50 ohm RF input, DC-biased inside the IP at M1's gate voltage (about 0.75 to 0.85 V). The board supplies the DC block.
   * - RFOUT
     - output
     - to the mixer input, behind the mixer's own DC block
   * - IREF
     - input
     - reference current into the IP
   * - ENA
     - input
     - enable, asynchronous. Low is power-down, and a rising edge starts a calibration. ENA must rise only after VDD has settled inside 1.71 to 1.89 V with CLK running, and a calibration that starts during the supply ramp fails.
   * - CLK
     - input
     - calibration clock
   * - RST_N
     - input
     - asynchronous reset of lna_cal, active low
   * - CAL_DONE
     - output
     - high once the code is held
   * - CODE[4:0]
     - output
     - the held code, for readback

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply VDD
     - 1.71 to 1.89 V
   * - Junction temperature
     - -40 to 85 C
   * - IREF
     - 20 uA into the pin
   * - CLK
     - 10 MHz
   * - Source
     - 50 ohm through a 15 pF DC block on the board
   * - Load on RFOUT
     - the mixer input, 1 kohm in parallel with 70 fF behind a 5 pF DC block, returned to the IP's VSS on the die
   * - Package
     - at most 1 nH and 0.1 ohm on VDD, at most 0.25 nH on VSS (four bonds or down-bonds in parallel), pads of at most 200 fF
   * - Temperature window of the held code
     - the whole range in either direction at the supply at which the code was found, so ENA need not be cycled after a temperature change. ENA must be cycled after the supply has moved by more than 40 mV, the step of the supply-step row, because a code held across the supply range fails the noise-figure and gain-spread rows.

The package row is a requirement on the integrator. The IP's own damped decoupling (lna_decap) keeps the amplifier stable behind that package, and the gain changes by up to 0.509 dB against ideal supplies, at ff_cold, over the 0.5 dB of the package-gain row, which signoff/pending lists (package_gain in the README's Results, the package bench in the fresh-clone ``.ci/run`` with the saturated bleed mirror, extracted layout with wiring resistance).

Performance
-----------

Note that this datasheet gives the figures of the earlier drawn core, M1 of 128 fingers of 5 um, from the runs that it names. The present core, M1 of 256 fingers of 2.5 um, has not been rerun through the datasheet's benches. Its sign-off figures are in the README (Results) and doc/layout.rst. In the table the one exception is the peak supply power while calibrating, which is the present core's: 34.4 mW at tt on the extraction with wiring resistance and 33.4 to 36.3 mW on the six seeds at tt on the capacitance-only extraction, from the startup bench in the fresh-clone ``.ci/run`` with the saturated bleed mirror.

The figures in the table come from ``signoff sim signoff/almada_lna.toml`` runs of the benches named, which are the benches that ``signoff run`` judges: startup, rf, comp, package, uncal, iip3, warmed and cooled at the five corners with ``--samples 0``, and startup and rf with ``--samples 6``. They simulate lna_core as extracted by Magic with capacitance only, with M1's distributed gate resistance and the RFIN wiring added as an estimate, and every other block on its schematic with junction areas. The worst figure is taken over the five corners of the sign-off configuration (tt, ss_hot, ss_hot_rlow, ff_cold, ss_cold), and for the rows marked with seeds also over six mismatch seeds at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Worst, where
     - Specification
     - Bench
   * - Calibrated tone gain, RFIN to mixer input, 2.44 GHz
     - 14.34 dB
     - 13.54 dB, ss_cold seed 1
     - at least 10 dB
     - startup, seeds
   * - Small-signal gain at the held code
     - 14.42 dB
     - 13.70 dB, ss_cold seed 1
     - at least 10 dB
     - rf, seeds
   * - S11, worst from 2.40 to 2.48 GHz
     - -12.0 dB
     - -8.76 dB, ss_hot seed 1
     - -8 dB or better
     - rf, seeds
   * - Noise figure at 2.44 GHz
     - 3.67 dB
     - 4.69 dB, ss_hot seed 1
     - at most 5 dB, 4 dB at tt (stretch)
     - rf, seeds
   * - Least Rollett K, 0.1 to 20 GHz
     - 13.2
     - 11.0, ss_cold
     - above 1
     - rf
   * - Largest abs(Delta), 0.1 to 20 GHz
     - 0.47
     - 0.51, ss_hot
     - below 1
     - rf
   * - Least K with the package
     - 17.6
     - 14.3, ff_cold
     - above 1
     - package
   * - Gain change with the package
     - 0.37 dB
     - 0.38 dB, ff_cold
     - at most 0.5 dB
     - package
   * - Gain change for a 40 mV supply step, code held
     - 0.15 dB
     - 0.26 dB, ss_cold
     - at most 0.3 dB
     - rf
   * - IIP3, two tones at 2.44 and 2.46 GHz
     - -1.8 dBm
     -
     - -8 dBm or better (stretch)
     - iip3
   * - Supply power with the code held
     - 22.1 mW
     -
     - at most 24 mW at tt
     - startup
   * - Peak supply power while calibrating, present core
     - 34.4 mW
     - 36.3 mW, tt seed
     - under 30 mW at tt (design target)
     - startup, seeds
   * - RFOUT after the quiet kick, first 2 ns
     - 62.0 mV
     - 59.4 mV, ss_cold
     - at least 50 mV
     - startup
   * - RFOUT peak-to-peak 30 to 60 ns after the kick
     - 0.03 mV
     - 0.07 mV, ff_cold
     - at most 10 mV
     - startup
   * - Calibration time after ENA
     - 1501 ns
     - 1501 ns
     - at most 2000 ns
     - startup
   * - Held code
     - 15
     - 7 to 21
     - between 1 and 30
     - startup, seeds

Over the five corners with six seeds each the calibrated tone gain lies between 13.54 and 14.60 dB, 0.80 dB below and 0.26 dB above its typical value against the 1.5 dB allowed. With the code that tt settles to (15) held at every corner, the gain spreads from 12.64 to 15.81 dB (the uncal bench). The peak power while calibrating meets its design target at tt but not on the mismatch seeds at tt, which signoff/pending lists with its three attempts (doc/failures.rst, Peak power while calibrating).

Frequency response
------------------

.. image:: gain_s11.png

.. image:: noise_figure.png

The curves come from ``make datasheet`` (the frequency bench at tt, calibrated code 15, extracted core). The gain is the voltage gain from the RFIN pin to the mixer input with the mixer's load. S11 is taken at 50 ohm ports behind DC blocks, as in the rf bench. The noise figure is referred to the 50 ohm source with the source and the mixer load noiseless.

The thesis, section 2.4.2, defines the bandwidth as the range where the gain is within 3 dB of its peak, S11 is below -10 dB and the noise figure is below 3 dB. almada_lna does not meet the noise-figure condition anywhere (its least noise figure at tt is 3.33 dB, near 1.1 GHz), so its bandwidth is given by the first two conditions alone. That range runs from 0.05 to 2.82 GHz at tt, 2.78 GHz wide, and is bounded above by S11. The gain alone stays within 3 dB of its 15.09 dB peak up to 5.0 GHz.

Figures of merit
----------------

The thesis, section 5.3, compares its amplifiers by two figures of merit, its equations 5.1 and 5.2,

::

   FoM1 = 20 log10( BW[GHz] * Gain / (PDC[mW] * (F - 1)) )
   FoM2 = 20 log10( BW[GHz] * Gain * IIP3[mW] / (PDC[mW] * (F - 1)) )

With the bandwidth above, the voltage gain of 5.28 (14.46 dB), 22.1 mW, a noise factor of 2.33 (3.67 dB) at 2.44 GHz and an IIP3 of -1.8 dBm, all at tt, almada_lna gives FoM1 = -6.0 dB and FoM2 = -9.6 dB (``make datasheet``, extracted core). Its LNA_B gives 17.18 and 7.24 dB in the thesis' table 5.9, at 2.64 mA from 1.2 V, or 3.2 mW. The ratio of the two powers alone accounts for 16.9 dB of the difference.

Hand prediction
---------------

The gain and input impedance at 2.44 GHz are predicted from the Y-matrix of the thesis, section 4.3 and its equations 4.3 to 4.5, with the small-signal parameters of each device taken alone at its operating point at tt and code 15 (the hand bench, doc/hand.py, run by ``make datasheet`` on the schematic of lna_core). The blocks are extended beyond the thesis' equations where the simpler form missed. The amplifying block keeps M1's drain node, where M1's output conductance of 6.5 mS stands against the cascode's 66 mS. Without it the predicted input resistance was 25 ohm against 46 ohm simulated. The feedback block keeps the coupling capacitor CC, the follower gate's bias resistor RB and the tail's output. The buffer is a follower into the mixer load behind CB, whose division with the follower's gate capacitance took 0.8 dB off the predicted gain, and M1's gate-resistance estimate of 1.36 ohm, which the command benches add on the core's schematic, is in series with the input. Each block's Y-parameters are found by eliminating its inner nodes from its nodal admittance matrix.

.. list-table:: Small-signal parameters at tt, code 15
   :header-rows: 1

   * - Parameter
     - Value
   * - gm1
     - 108.6 mS
   * - Cgs1, Cgd1
     - 625 fF, 158 fF
   * - gm2 (feedback follower)
     - 17.2 mS
   * - gm of the buffer follower
     - 28.5 mS
   * - RL
     - 80.5 ohm
   * - RFB
     - 305 ohm
   * - CC, RB
     - 522 fF, 5.14 kohm

.. list-table:: Hand prediction against simulation, tt, code 15, schematic
   :header-rows: 1

   * - Figure
     - Hand
     - Simulated
   * - Stage gain, RFIN to the stage output
     - 17.38 dB
     - 17.09 dB
   * - Buffer gain
     - -1.59 dB
     - -1.77 dB
   * - Gain, RFIN pin to mixer input
     - 15.55 dB
     - 15.10 dB
   * - Impedance at the RFIN pin
     - 41.2 - j19.5 ohm
     - 44.8 - j20.1 ohm
   * - S11 at the RFIN pin with the mixer load
     - -12.8 dB
     - -13.4 dB

gm1*RL alone is 18.83 dB. The thesis' simplest form, equation 4.9, gives 37 ohm for the input resistance. The remaining 0.45 dB of gain lies in the output node's capacitance to the substrate (the bottom plates of CC and CB, the load strips and the wiring), which the prediction leaves out.

Calibration
-----------

After ENA rises, lna_cal synchronises it in two cycles and holds the sensor in its settle phase for two more with SENSE_EN high. It then runs a binary search of ten cycles, two for each bit of the code, holds the code, drops SENSE_EN and raises CAL_DONE, 15 cycles after ENA. A decision of gain above target clears the trial bit, so the held code sits up to one step below the target.

.. list-table:: Phases of one bit, 10 MHz clock
   :header-rows: 1

   * - Time in the bit
     - Action
   * - 0 ns, rising edge
     - trial code applied, previous decision stored, AZ high
   * - 50 ns, falling edge
     - AZ low
   * - 100 ns, rising edge
     - STEP high
   * - 150 ns, falling edge
     - COMP_CLK high
   * - 200 ns, rising edge
     - decision taken, next bit

In the settle phase both replica gates sit at the centre of the resistor string, which is tied to RFIN, and the preamplifier is auto-zeroed. At STEP the replica gates move one unit dV/2 either side of the centre and the reference plates move k = 8 units either side, so the comparator sees gm*RL*dV less k*dV. ENA low or RST_N low clears lna_cal at once. While calibrating, the eighth-scale replicas add an eighth of the stage current each, and the supply power peaks at the highest code that the search tries (34.4 mW at tt on the present core, cal_peak_mw of the startup bench of signoff/almada_lna_rc.toml in the fresh-clone ``.ci/run`` with the saturated bleed mirror, extracted layout with wiring resistance).

.. image:: gain_code.png

The picture shows the gain at 2.44 GHz against the code at each corner, from the model bench's sweep on the transistors (``make datasheet``). A circle marks the code that the calibration finds at that corner and a cross the code 15 held without calibration. The sensor decision changes sign exactly once over the 32 codes at every corner.

Power-down
----------

With ENA low every bias node is pulled to its off rail, IREF is shunted to VSS, and clamps hold RFIN, the follower's source and RFOUT at VSS, so no node floats. At ff, 1.89 V and 85 C the supply current is 20.07 uA, of which 20 uA is IREF shunted to VSS, and no clamped node rises above 7.9 mV (doc/crossings.rst, schematic with the earlier quarter-scale replicas, which are off in power-down).

Real-number model
-----------------

model/lna_model.sv is a SystemVerilog real-number model of the whole IP for the receiver's chip simulation. It holds lna_cal itself, and a table that gives for each code the small-signal gain a1, the cubic coefficient a3, the input-referred noise density and the comparator's input at that code. RFOUT follows

::

   RFOUT = a1(code) * x + a3(code) * x^3,   x = RFIN + n

where RFIN and RFOUT are the signals about the pins' DC levels in volts, and n is white noise of the table's density over the Nyquist band of the simulation's sample rate. The comparator latches at COMP_CLK whether its input at the trial code is positive, which lna_cal reads as gain above target, so the model calibrates as the transistors do.

.. list-table:: Model parameters and ports
   :header-rows: 1

   * - Name
     - Kind
     - Description
   * - TABLE
     - parameter
     - the table file, one header line and one line for each code 0 to 31: code, a1, a3 in 1/V^2, noise density in V/sqrt(Hz) at RFIN, comparator input in mV
   * - SAMPLE_RATE_HZ
     - parameter
     - the rate at which the simulation updates RFIN. 0 leaves the output noiseless.
   * - SEED
     - parameter
     - seed of the noise
   * - vdd, vss, iref
     - real inputs
     - the model amplifies only with ENA high, vdd - vss above 1.6 V and iref above 10 uA
   * - rfin, rfout
     - real
     - the RF signal in and out
   * - ena, clk, rst_n, cal_done, code
     - logic
     - as the IP's pins

The table is written by the model bench into its run folder (lna_model_table.txt) from a sweep of the code on the transistors at that corner. a1 is the .ac gain from the RFIN pin to the mixer input. The noise density is the .noise input noise referred to the pin, and a3 comes from two tones at 2.44 and 2.46 GHz and -20 dBm each at codes 0, 16 and 31, interpolated linearly between them. The two tones give a3's size but not its sign, which the model takes as compressive. The comparator input is the step of VA - VB + RA - RB between the settle and the compare phase, from two operating points. The receiver's simulation takes a table of the corner it needs and places the model in place of the IP:

::

   lna_model #(.TABLE("lna_model_table.txt"), .SAMPLE_RATE_HZ(40.0e9)) lna (
       .vdd(vdd), .vss(vss), .iref(iref), .rfin(rfin), .rfout(rfout),
       .ena(ena), .clk(clk), .rst_n(rst_n), .cal_done(cal_done), .code(code));

``make model`` lints and compiles the model and runs the model bench at one corner (CORNER=tt by default). The bench then runs lna_cal against the model in Icarus and compares the model's calibrated gain with the transistors' at the same corner. The model's calibrated gain agrees with the transistors' within 0.001 dB at all five corners, because the model finds the same code as the transistor calibration at each (the model bench, extracted core).

.. list-table:: Model bench, extracted core
   :header-rows: 1

   * - Corner
     - Code, transistors
     - Code, model
     - Calibrated gain
     - Gain step of one code
     - Noise figure
     - IIP3 from the table
   * - tt
     - 15
     - 15
     - 14.42 dB
     - 0.28 dB
     - 3.67 dB
     - -4.2 dBm
   * - ss_hot
     - 13
     - 13
     - 14.20 dB
     - 0.42 dB
     - 4.53 dB
     - -6.5 dBm
   * - ss_hot_rlow
     - 21
     - 21
     - 14.32 dB
     - 0.22 dB
     - 4.38 dB
     - -4.5 dBm
   * - ff_cold
     - 10
     - 10
     - 14.51 dB
     - 0.34 dB
     - 2.76 dB
     - -5.4 dBm
   * - ss_cold
     - 13
     - 13
     - 14.31 dB
     - 0.48 dB
     - 3.16 dB
     - -6.7 dBm

The IIP3 from the table is the intercept of a1 and a3 at the calibrated code, referred to the source's available power. At tt it reads 2.4 dB below the iip3 bench's -1.8 dBm, because a3 there is interpolated between codes 8 and 16 and comes from tones 5 dB stronger.

Layout
------

.. image:: lna_core_layout.png
   :width: 100%

lna_core is drawn by layout/lna_core.py and passes DRC in the kit's KLayout deck and in Magic, and LVS in netgen (signoff/lna_core.toml). M1 is two rows of 128 fingers with their gates contacted at both ends, the cascode in segments along them, and the feedback and buffer followers each in an isolated p-well of their own. Every port but RFIN has pin geometry at the cell's edge, and a LEF view is written beside the GDS. doc/layout.rst gives the floorplan, the extraction and the figures of the core extracted with wiring resistance. The other blocks are simulated on their schematics with junction areas.

Logic implementation
--------------------

lna_cal is synthesised and routed by the kit's stock OpenROAD flow on sky130hd (doc/flow.rst). The routed block has 22 flip-flops, no routing violation, and a worst setup slack of 7.50 ns and a worst hold slack of 0.21 ns over the slow and fast corners with a 5% derate (the flow bench). Its self-checking bench in Verilator runs the search to every code, an ENA glitch in each half period, ENA low with the clock stopped, RST_N in each half period and the phase order of every bit, with no failure, and the reset test in Icarus finds no unknown output after reset (the logic bench, on the RTL of lna_cal and the real-number model).
