Crossings
=========

The corners of the sign-off configuration leave out some combinations of process, supply, temperature and resistor spread that the specification's ranges allow. Each block's shortest bench was run once at those crossings, outside CI, on the schematic. The configuration benches/crossings.toml adds the crossings as corners to signoff/almada_lna.toml, and the figures below come from these two commands.

::

   signoff sim benches/crossings.toml rf comp startup package --corner ff_hot_low,ff_rlow,sf,fs,ss_cold_rlow --samples 0 -j 6 --out build/crossings
   signoff sim benches/crossings.toml powerdown --corner ff_hot --out build/pd

``make crossings`` runs both.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.71 V
     - 85 C
     - typical
   * - ff_rlow
     - ff
     - 1.89 V
     - -40 C
     - low
   * - sf
     - sf
     - 1.80 V
     - 27 C
     - typical
   * - fs
     - fs
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold_rlow
     - ss
     - 1.71 V
     - -40 C
     - low
   * - ff_hot (power-down only)
     - ff
     - 1.89 V
     - 85 C
     - typical

Amplifier and calibration
-------------------------

The rf bench calibrates and then runs the held code. The start-up bench runs the whole circuit with the calibration and a tone. The package bench runs the held code behind the integrator's package.

.. list-table:: rf, startup and package benches, schematic
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ff_rlow
     - sf
     - fs
     - ss_cold_rlow
   * - Held code (rf)
     - 31
     - 19
     - 15
     - 15
     - 21
   * - Gain, dB (rf)
     - 13.60
     - 15.13
     - 15.08
     - 14.87
     - 15.31
   * - Noise figure, dB (rf)
     - 4.03
     - 2.63
     - 3.51
     - 3.47
     - 2.87
   * - S11, dB (rf)
     - -10.2
     - -13.7
     - -13.3
     - -13.7
     - -15.5
   * - Least K (rf)
     - 19.1
     - 13.5
     - 11.3
     - 11.8
     - 12.0
   * - Largest abs(Delta) (rf)
     - 0.35
     - 0.31
     - 0.33
     - 0.37
     - 0.35
   * - Stack feed headroom, mV (rf)
     - 161
     - 356
     - 318
     - 157
     - 28
   * - Supply-step gain change, dB (rf)
     - 0.29
     - 0.15
     - 0.14
     - 0.17
     - 0.29
   * - Buffer sink and feed margins, mV (rf)
     - 216, 352
     - 431, 439
     - 307, 403
     - 350, 242
     - 447, 123
   * - Tone gain after calibration, dB (startup)
     - 13.51
     - 15.09
     - 15.02
     - 14.75
     - 15.25
   * - quiet_mv (startup)
     - 0.041
     - 0.017
     - 0.031
     - 0.031
     - 0.011
   * - kick_mv (startup)
     - 47.9
     - 58.5
     - 57.2
     - 53.3
     - 57.4
   * - Power with the code held, mW (startup)
     - 32.6
     - 26.5
     - 22.0
     - 22.2
     - 22.2
   * - Least K with the package (package)
     - 15.3
     - 8.6
     - 11.5
     - 13.5
     - 9.5
   * - Gain change with the package, dB (package)
     - 0.36
     - 0.27
     - 0.31
     - 0.31
     - 0.25

Every binding row of the specification holds at every crossing. Two cases fall outside the design targets.

At ff_hot_low the search runs to code 31 and the tone gain settles at 13.5 dB, 1.4 dB under its typical value. The stage cannot reach the target k = 8 there, because at 85 C and 1.71 V the fast devices' output conductance lowers the cascode's output resistance to about 770 ohm at code 20, against about 3 kohm at tt, and it falls further as the current rises. The replicas see the same loss, so the sensor reads the true gain and the search raises the current to the top of the DAC. A cascode at 0.25 um and a larger bleed current were tried and did not move the code from 31, and the cascode at 0.25 um raised the noise figure at ss_hot to 4.45 dB, so both were withdrawn. The kick's first response is 47.9 mV there, under the 50 mV that the quiet row needs to see a ringing.

The same crossing was run again on the extracted core with the 33 fC kick and the eighth-scale replicas (``signoff sim benches/crossings.toml startup rf --corner ff_hot_low --samples 0 --out build/cross_fhl2``). The search again runs to code 31, and the tone gain settles at 12.50 dB, 1.84 dB under its typical value, with 12.64 dB of small-signal gain, 4.33 dB of noise figure and -9.04 dB of S11. With the stage at the top of the DAC, a 40 mV supply step moves the held gain by 0.375 dB, above the 0.3 dB that the corners hold. The kick now gives 52.9 mV. The other figures of the table above still come from the schematic with quarter-scale replicas. The code, the gain and the supply step are listed in signoff/pending.

At ss_cold_rlow the stack feed keeps 28 mV, for the reason given in the design failure note on the stack feed headroom.

Comparator
----------

The comp bench made no wrong decision at any crossing (decisions_wrong is 0 at all five).

Power-down
----------

With ENA low at ff_hot, the highest voltage of a pin or bias node that must sit at VSS is 7.9 mV (IREF's node), and the supply current is 20.07 uA, of which 20 uA is IREF shunted to VSS. M1's drain has no pull-down and sits at 116 mV, set by the leakage of the off bleed source against the off M1.
