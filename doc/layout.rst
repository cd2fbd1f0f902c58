Core layout
===========

lna_core is the drawn part of the IP. It holds the gain stage (lna_gain), the active shunt feedback (lna_fb) and the output buffer (lna_buf). layout/lna_core.py draws it with klayout.db into build/layout/lna_core.gds, and signoff/lna_core.toml checks it as an analog cell: DRC in the kit's KLayout deck and in Magic's full rules, LVS in netgen against spice/lna_core.spice and its three subcircuits, and extraction with wiring resistance. The benches of signoff/almada_lna.toml simulate that extraction in place of the core's schematic.

.. image:: lna_core_layout.png
   :width: 100%

The picture is written by layout/plot_core.py from the GDS (``make layout-plot``).

Floorplan
---------

The gain stage sits on the left in one substrate ring. M1 is one row of fingers along the bottom of the ring. Its diffusion is split into islands of two fingers that share a drain, so that each finger has a source column of its own, and the two source columns that face each other across a split share their metal. The sources rise along their whole length to met2 and to a met3 plate over the row. A met4 plate covers the whole gain ring and is tied to the met3 plate and to the ring's lower side, and the VSS label sits on it at the centre of the row. The drains rise at their upper end to the met2 band D1, which lies between the gate frames of M1 and M4 and carries met3 over its whole length.

M1's gate frame is a met1 strap above and below the row, joined at both ends and by a joiner at the centre of the row, where the row is split in two halves. The lower strap and the centre joiner carry met2 as well, because no source or drain crosses them. The frame is fed at that centre joiner from the RFIN trunk, a band of met1, met2 and met3 between the ring's lower side and the lower strap, which leads to the lower head of RFB beside the ring. The RFIN label sits where the trunk meets the frame, so that the pin, RFB and the frame meet at one point.

M4 is drawn as eight segments spread along M1 from its left end to MP's n-well, with one gate frame joined in every gap between segments. Its sources drop to D1 and its drains rise to the OUT band above the ring, which has met2 and met3 over the length of M4. RL stands on the OUT band over the middle of M4, with its lower heads on the band, and OUT rises on met4 beside RL's last strip. MP sits at the right end of M4's level in an n-well of its own inside the same ring, its drains down on D1 and its sources on a met2 bar that rises on met3 to the VDD rail. VG2B leaves M4's right joiner on met3, because met4 is VSS inside the gain ring, and turns to met4 outside the ring to pass FS on its way to RB.

Every transistor row has its gates contacted at both ends. Each gate end has two poly contacts on a poly bar, and the met1 straps above and below the row are joined at both sides into one frame. Apart from M1's sources, source and drain columns reach met2 only at the end that faces their band, so that source and drain strips do not run side by side along the fingers.

The feedback column and the buffer column stand to the right. Each has its sink (M3, MS) in a substrate ring at the bottom, and its follower (M2, MB) above it in an isolated p-well: a deep n-well with an n-well ring tied to VDD and a p-tap ring tied to the follower's source. The sink drains, the follower sources and the body ring meet on a met2 bus between them, which is FS in the feedback column and RFOUT in the buffer column. The followers' drains rise through the rings to the VDD rail. RFB stands between the gain ring and the feedback column, with its upper head reaching FS on met3. RB and RBB stand beside their followers. The coupling capacitors CC and CB sit above the VDD rail, with OUT reaching their top plates on met4 and the follower gates reaching their bottom plates on met2.

RL and RFB are unit res_high_po strips of 5.73 um with one dummy strip on each side, whose heads are tied together and to VSS so that LVS drops them.

Note that the via3 fields of the VSS plates and the via and via2 fields of RFIN's frame and trunk are drawn with cuts further apart than the least spacing. Magic merges a field at the least spacing into one contact, which in the extraction with wiring resistance joins the two metals at a single node.

Sizes
-----

layout/lna_core.py reads every device size from the subcircuits in spice/lna_gain.spice, spice/lna_fb.spice and spice/lna_buf.spice, so that a size is written only in the schematic. A transistor gives its finger width as w/nf, its length and its number of fingers. A res_high_po gives its width from the model name (0p35 or 5p73) and its length, and strips of one resistor that differ only in a trailing number, such as RL1 to RL4, are drawn as strips in parallel. A MIM capacitor gives its width and length. A size that cannot be read, a device that the script does not draw, or a drawn device missing from the schematic stops the script with an error. The ring, band and rail positions are computed from the row widths and heights. The drawing reads as follows for the present schematic.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - Size
     - Place
   * - M1
     - nfet_01v8
     - 256 fingers of 2.5 um, L 0.15 um
     - gain ring, bottom row in islands of two fingers
   * - M4
     - nfet_01v8
     - 96 fingers of 2.5 um, L 0.15 um
     - gain ring, eight segments along M1
   * - MP
     - pfet_01v8
     - 24 fingers of 8 um, L 0.4 um
     - gain ring, own n-well at the right end of M4
   * - RL
     - res_high_po_5p73
     - 4 strips of L 4.4 um in parallel
     - above the gain ring, over the middle of M4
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
     - beside the gain ring, lower head on the RFIN trunk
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
     - met4
     - centre of M1's row, on the plate over the gain ring, which joins the met3 rail under the other two rings
   * - RFIN
     - met2
     - centre of M1's gate frame, where the trunk to RFB meets it
   * - RFOUT
     - met2
     - bus between MS and MB
   * - VG2B
     - met1
     - left side of M4's gate frame, which reaches RB on met3 and met4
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

lna_core is listed in signoff/almada_lna.toml and signoff/almada_lna_rc.toml as a cell with its layout key, and lna_gain, lna_fb and lna_buf are not listed, because a listed parent would hide the child's layout. signoff/almada_lna_rc.toml simulates Magic's extraction with wiring resistance (``parasitics = "rc"``) at the nominal run of every corner, and the rf rows are judged there. signoff/almada_lna.toml simulates the capacitance-only extraction, which leaves out RFIN's wiring and M1's gate and source wiring, because its start-up runs on six mismatch seeds at five corners cost four to ten times as much with wiring resistance. signoff/lna_core.toml extracts the core with wiring resistance for its own core bench.

The extraction with wiring resistance holds about 29,000 resistors. Magic lumps each finger's gate poly at the finger's centre, which overstates M1's gate resistance, so the rf rows read pessimistic there. No estimate of gate or wiring resistance is added to an extraction. Only on the core's schematic (``--schematic``) do the command benches add M1's distributed gate resistance as an estimate, entered 1.3 times and computed from M1's line in spice/lna_gain.spice (benches/ngspice_run.py). The extracted netlist is flat, so the rf bench finds M1's fingers as the nfets whose gate is on RFIN and adds their drain currents.

Results
-------

The figures below come from the runs named beside them, on the drawing of layout/lna_core.py at the commit that this file is part of.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - DRC, KLayout deck and Magic's full rules
     - no violation
     - ``signoff run signoff/lna_core.toml``
   * - LVS
     - 16 devices after merging and 9 ports match
     - ``signoff run signoff/lna_core.toml``
   * - Planted fault (no deep n-well under the followers)
     - caught by LVS
     - ``signoff run signoff/lna_core.toml``
   * - Area
     - 16,472 um2
     - ``signoff run signoff/lna_core.toml``
   * - RFIN wiring to the ends of M1's gate poly
     - 0.51 ohm
     - ``$PYTHON_EXE layout/wiring.py`` after ``signoff extract signoff/lna_core.toml lna_core``, the steps that ``make layout`` runs
   * - M1's gate poly, lumped by Magic
     - 1.00 ohm
     - ``$PYTHON_EXE layout/wiring.py``
   * - M1's source wiring
     - 0.19 ohm
     - ``$PYTHON_EXE layout/wiring.py``
   * - RFIN plus M1's source wiring
     - 0.70 ohm
     - ``$PYTHON_EXE layout/wiring.py``

The row of 256 fingers of 2.5 um is about 200 um long, three times the earlier row of 128 fingers of 5 um, and its wiring capacitance grew with it. The table gives the wiring capacitance of each net, summed over the capacitors of the extracted netlist (extracted layout). The present drawing's column comes from ``signoff extract signoff/lna_core.toml lna_core``, and the earlier drawing's from the netlist that signoff extracted for a warmed-bench run at ss_hot on that drawing.

.. list-table::
   :header-rows: 1

   * - Net
     - 128 fingers of 5 um
     - 256 fingers of 2.5 um
   * - RFIN
     - 104 fF
     - 394 fF
   * - D1
     - 214 fF
     - 437 fF
   * - OUT
     - 127 fF
     - 210 fF
   * - VG2B
     - 44 fF
     - 125 fF

RFIN's added capacitance and the slower output node turn the input capacitive. At ss_hot on the extraction with wiring resistance the input reads 37 - j47 ohm at 2.37 GHz and S11 -5.7 dB, where the schematic reads -11.5 dB. Removing RFIN's wiring capacitors alone from that netlist gave -8.0 dB, and removing OUT's and D1's alone gave -8.1 dB. doc/failures.rst (Input match lost on the extraction with wiring resistance) records the attempts, and signoff/pending lists the rows.

The rf bench reads as follows at the nominal run of each corner in a fresh-clone ``.ci/run`` (signoff/almada_lna_rc.toml, extracted layout with wiring resistance). The gain lies from 12.68 dB (ss_hot_rlow) to 14.23 dB (ff_cold), with 14.10 dB at tt. S11 misses the -8 dB row at every corner, from -7.73 dB at tt to -5.71 dB at ss_hot. The noise figure is 4.16 dB at tt and 5.20 dB at ss_hot. S11, the noise figure at ss_hot and the rows that follow the search to code 31 at ss_hot_rlow are listed in signoff/pending with these figures. ``make test`` prints the nominal gain, S11, noise figure and tone gain of both extractions side by side at every corner.

Use
---

``make layout`` draws the core, runs ``signoff run signoff/lna_core.toml`` (checks, the core bench and the planted fault), extracts the core, prints the wiring resistance, and runs the rf bench on the extraction at tt. ``make test`` draws the core before its sign-off runs.
