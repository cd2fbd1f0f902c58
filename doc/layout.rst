Core layout
===========

lna_core is the drawn part of the IP. It holds the gain stage (lna_gain), the active shunt feedback (lna_fb) and the output buffer (lna_buf). layout/lna_core.py draws it with klayout.db into build/layout/lna_core.gds, and signoff/lna_core.toml checks it as an analog cell: DRC in the kit's KLayout deck and in Magic's full rules, LVS in netgen against spice/lna_core.spice and its three subcircuits, and extraction with wiring resistance. The benches of signoff/almada_lna.toml simulate that extraction in place of the core's schematic.

.. image:: lna_core_layout.png
   :width: 100%

The picture is written by layout/plot_core.py from the GDS (``make layout-plot``).

Floorplan
---------

The gain stage sits on the left in one substrate ring. M1 is one row of fingers at the bottom, its source columns running down on met2 into the VSS band that lies over the ring's lower side. The cascode M4 sits above M1, and its sources and M1's drains meet on a met2 band (D1) between the two rows. MP sits to the right of M4 in an n-well of its own inside the same ring, its drains down on the D1 band and its sources on a met2 bar that rises on met3 to the VDD rail. M4's drains rise to the OUT band above the ring, where RL's lower heads land.

Every transistor row has its gates contacted at both ends. Each gate end has two poly contacts on a poly bar, and the two met1 straps above and below the row are joined at both sides into one frame. Source and drain columns reach met2 only at the end that faces their band, so that source and drain strips do not run side by side along the fingers, and the D1 band lies between the two gate frames rather than over them. M1's frame is RFIN, and the RFIN label sits on its left side.

The feedback column and the buffer column stand to the right. Each has its sink (M3, MS) in a substrate ring at the bottom, and its follower (M2, MB) above it in an isolated p-well: a deep n-well with an n-well ring tied to VDD and a p-tap ring tied to the follower's source. The sink drains, the follower sources and the body ring meet on a met2 bus between them, which is FS in the feedback column and RFOUT in the buffer column. The followers' drains rise through the rings to the VDD rail. RFB stands between the gain ring and the feedback column, with RFIN reaching its lower head on met2 and met3 from M1's gate frame and its upper head reaching FS on met3. RB and RBB stand beside their followers. The coupling capacitors CC and CB sit above the VDD rail, with OUT reaching their top plates on met4 and the follower gates reaching their bottom plates on met2.

RL and RFB are unit res_high_po strips of 5.73 um with one dummy strip on each side, whose heads are tied together and to VSS so that LVS drops them.

Sizes
-----

Every device size is in the table SIZES at the top of layout/lna_core.py, copied from the subcircuits in spice/. A size change in spice/ must be made in that table too, and LVS fails until both agree. The drawing follows the table: ring, band and rail positions are computed from the row widths and heights.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - Size in the table
     - Place
   * - M1
     - nfet_01v8
     - 128 fingers of 5 um, L 0.15 um
     - gain ring, bottom row
   * - M4
     - nfet_01v8
     - 48 fingers of 5 um, L 0.15 um
     - gain ring, above M1
   * - MP
     - pfet_01v8
     - 12 fingers of 8 um, L 0.4 um
     - gain ring, own n-well
   * - RL
     - res_high_po_5p73
     - 4 strips of L 4.4 um in parallel
     - above the gain ring
   * - M2
     - nfet_01v8_lvt
     - 25 fingers of 5 um, L 0.25 um
     - feedback column, isolated p-well
   * - M3
     - nfet_01v8
     - 6 fingers of 10 um, L 1 um
     - feedback column, substrate ring
   * - RFB
     - res_high_po_5p73
     - 1 strip of L 4.1 um
     - beside the gain ring
   * - RB
     - res_high_po_0p35
     - L 4.2 um
     - beside M2
   * - CC
     - cap_mim_m3_1
     - 16 by 16 um
     - above the VDD rail
   * - MB
     - nfet_01v8_lvt
     - 30 fingers of 5 um, L 0.15 um
     - buffer column, isolated p-well
   * - MS
     - nfet_01v8
     - 15 fingers of 5 um, L 1 um
     - buffer column, substrate ring
   * - RBB
     - res_high_po_0p35
     - L 18 um
     - between the columns
   * - CB
     - cap_mim_m3_1
     - 16 by 16 um
     - above the VDD rail

Ports
-----

Each port is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - VDD
     - met3
     - VDD rail
   * - VSS
     - met2
     - VSS band under M1, joined to the met3 rail under all three rings
   * - RFIN
     - met1
     - left side of M1's gate frame
   * - RFOUT
     - met2
     - bus between MS and MB
   * - VG2B
     - met1
     - left side of M4's gate frame, which reaches RB on met4
   * - VBP
     - met1
     - left side of MP's gate frame
   * - VTAIL
     - met1
     - M3's gate frame
   * - VSINK
     - met1
     - MS's gate frame
   * - VBB
     - met1
     - lower head of RBB

Extraction and the benches
--------------------------

signoff/lna_core.toml extracts the core with wiring resistance (``parasitics = "rc"``) for its own core bench, and signoff/almada_lna.toml simulates the same extraction in every bench, because the rf rows are judged on it. In signoff/almada_lna.toml lna_core is listed as a cell with its layout key, and lna_gain, lna_fb and lna_buf are not listed, because a listed parent would hide the child's layout. The extraction holds about 16,000 resistors on 1,700 nodes. Magic lumps each finger's gate poly at the finger's centre, which for a 5 um finger of L 0.15 um contacted at both ends is 435 ohm, 3.2 times the distributed value Rsh W / (12 L) of 134 ohm, so the extraction overstates M1's gate resistance and the rf rows read pessimistic. No estimate of gate or wiring resistance is added to the extraction. Only on the core's schematic (``--schematic``) do the command benches add M1's distributed gate resistance as an estimate, entered 1.3 times and computed from M1's line in spice/lna_gain.spice (benches/ngspice_run.py). The extracted netlist is flat, so the rf bench finds M1's fingers as the nfets whose gate is on RFIN and adds their drain currents.

Results
-------

The figures below come from the runs named beside them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - DRC, KLayout deck and Magic's full rules
     - no violation
     - ``signoff run signoff/lna_core.toml``
   * - LVS
     - 22 devices after merging and 9 ports match
     - ``signoff run signoff/lna_core.toml``
   * - Planted fault (no deep n-well under the followers)
     - caught by LVS
     - ``signoff run signoff/lna_core.toml``
   * - RFIN wiring to the ends of M1's gate poly
     - 1.51 ohm
     - ``python3 layout/wiring.py`` after ``signoff extract signoff/lna_core.toml lna_core``
   * - M1's gate poly, lumped by Magic
     - 3.80 ohm
     - ``python3 layout/wiring.py``
   * - M1's source wiring
     - 0.56 ohm
     - ``python3 layout/wiring.py``
   * - RFIN plus M1's source wiring
     - 2.07 ohm
     - ``python3 layout/wiring.py``

The rf bench reads as follows on the three netlists of the core, at the nominal run of each corner (``signoff sim signoff/almada_lna.toml rf``, with ``--schematic`` for the first column). The second column is the capacitance-only extraction with the gate and RFIN wiring estimate, which the sign-off configuration simulated before it moved to wiring resistance. The third is the extraction with wiring resistance, in a copy of that configuration with ``parasitics = "rc"``. Note that the benches then added the same estimate to every netlist, so this column counts the gate and the RFIN wiring twice.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Schematic
     - Extracted, capacitance
     - Extracted, resistance
   * - Gain
     - 15.10 dB
     - 14.43 dB
     - 13.44 dB
   * - S11
     - -13.4 dB
     - -12.0 dB
     - -10.5 dB
   * - Noise figure
     - 3.48 dB
     - 3.67 dB
     - 4.30 dB
   * - M1's current
     - 8.51 mA
     - 8.51 mA
     - 7.94 mA

At ss_hot the extraction with resistance reads 13.18 dB of gain, -8.10 dB of S11 and 5.28 dB of noise figure with the estimate added, against 14.20 dB, -9.45 dB and 4.53 dB for the capacitance-only extraction. The difference comes from three sources. Magic lumps the gate poly at each finger's centre, which puts 3.8 ohm in series with M1's gate where the distributed value is 1.05 ohm. M1's source wiring of 0.56 ohm degenerates M1 outside the calibration loop, since the replicas are not drawn with the core, and M1's current falls by 7% at the same code. The wiring of OUT and the feedback path adds the rest. The capacitance-only figures leave out the source wiring, and the figures with resistance overstate the gate, so the drawn core lies between them.

Without the estimate, as the sign-off configuration now simulates it, the extraction with resistance reads 13.60 dB of gain, -10.47 dB of S11 and 4.19 dB of noise figure at tt, and 13.45 dB, -8.03 dB and 5.05 dB at ss_hot (``signoff sim signoff/almada_lna.toml rf --corner tt --samples 0`` and ``--corner ss_hot``, extracted layout). The noise figure is over the 5 dB row, and signoff/pending lists it.

Use
---

``make layout`` draws the core, runs ``signoff run signoff/lna_core.toml`` (checks, the core bench and the planted fault), extracts the core, prints the wiring resistance, and runs the rf bench on the extraction at tt. ``make test`` draws the core before its sign-off runs.
