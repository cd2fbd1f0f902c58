Core layout
===========

lna_core is the drawn part of the IP. It holds the gain stage (lna_gain), the active shunt feedback (lna_fb) and the output buffer (lna_buf). layout/lna_core.py draws it with klayout.db into build/layout/lna_core.gds, and signoff/lna_core.toml checks it as an analog cell: DRC in the kit's KLayout deck and in Magic's full rules, LVS in netgen against spice/lna_core.spice and its three subcircuits, and extraction with wiring resistance. The benches of signoff/almada_lna.toml simulate that extraction in place of the core's schematic.

.. image:: lna_core_layout.png
   :width: 100%

The picture is written by layout/plot_core.py from the GDS (``make layout-plot``).

Floorplan
---------

The gain stage sits on the left in one substrate ring. M1 is folded into two rows of 128 fingers, one above the other across the middle of the ring, which share the gate bar between them, so that M1 has three gate bars of the row's length where two separate rows would have four. The diffusion of each row is split into islands of two fingers that share a drain, so that each finger has a source column of its own, and the two source columns that face each other across a split share their metal. The sources of both rows rise along their whole length to met2 and to one met3 plate over both rows and the shared bar, with a met4 plate over it, and the VSS label sits on the met4 plate at the centre of the rows. The plates cover the rows only, so that no VSS plate lies over the gate straps, D1, OUT or VG2B. The met3 plate reaches the ring's right side, which is taken down on met2 and met3 to the VSS rail under RFB.

The drains of the lower row leave at its lower end and those of the upper row at its upper end, each to a D1 band of met2 under met3 beyond the gate frame. Each half of M4 stands beyond one D1 band, in four segments spread along M1, the lower half along the whole of M1 and the upper half from M1's left end up to MP's n-well. The two D1 bands are joined on met4 at the left end of the rows.

M1's gate frame is a met1 strap below the lower row, a met1 strap over the shared bar and a met1 strap above the upper row, joined at both ends and by a joiner at the centre of the rows, where each row is split in two halves. The shared strap and the centre joiner carry met2 as well, because no source or drain crosses them. The outer straps are 0.6 um high, and the drains cross them on met2. The frame is fed at the centre of its lower strap, where the RFIN label sits. From there a met2 neck runs down across the lower D1 band, the gap between the middle segments of M4's lower half, the ring and the lower OUT band to the upper head of RFB, which stands under the centre of the ring. The pin, RFB and the frame thus meet at one point without a trunk along the row. The bands that the neck crosses leave their met2 open there and continue on met3. RFB's lower head rises to met4, and FS, the follower's low-impedance source, takes the long run on met4 under the gain ring to the feedback column and up to its bus.

The drains of each half of M4 leave to an OUT band of met2 and met3 beyond the ring, below it for the lower half and above it for the upper half, and the two bands are joined on met4 outside the ring's left side. RL stands on the upper OUT band over the middle of M4's upper half, with its lower heads on the band, and OUT rises on met4 beside RL's last strip. MP sits at the right end of the upper M4 level in an n-well of its own inside the same ring, its drains down on the upper D1 band and its sources on a met2 bar that rises on met3 to the VDD rail. The gate frames of M4's two halves are joined on met2 at their left ends, where the VG2B label sits, and VG2B leaves the right joiner of the lower half on met4 to RB.

Every transistor row has its gates contacted at both ends. Each gate end has two poly contacts on a poly bar, and the met1 straps above and below the row are joined at both sides into one frame. The mcon of each gate end sits in the contact row next to the diffusion, so that a narrow strap reaches it. Apart from M1's sources, source and drain columns reach met2 only at the end that faces their band, so that source and drain strips do not run side by side along the fingers. The drains of M1 and MP and both columns of M4 go further and stay on li along the fingers, with met1 only in the window at that end, because their met1 beside the sources and gates added about a fifth of the wiring capacitance of D1.

The feedback column and the buffer column stand to the right. Each has its sink (M3, MS) in a substrate ring at the bottom, and its follower (M2, MB) above it in an isolated p-well: a deep n-well with an n-well ring tied to VDD and a p-tap ring tied to the follower's source. The sink drains, the follower sources and the body ring meet on a met2 bus between them, which is FS in the feedback column and RFOUT in the buffer column. The followers' drains rise through the rings to the VDD rail. RB and RBB stand beside their followers. The coupling capacitors CC and CB sit above the VDD rail, with OUT reaching their top plates on met4 and the follower gates reaching their bottom plates on met2.

RL and RFB are unit res_high_po strips of 5.73 um with one dummy strip on each side, whose heads are tied together and to VSS so that LVS drops them.

Note that the via3 fields of the VSS plates and the via fields of RFIN's frame are drawn with cuts further apart than the least spacing. Magic merges a field at the least spacing into one contact, which in the extraction with wiring resistance joins the two metals at a single node.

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
     - gain ring, two rows of 128 fingers sharing a gate bar, in islands of two fingers
   * - M4
     - nfet_01v8
     - 96 fingers of 2.5 um, L 0.15 um
     - gain ring, two halves of four segments along M1, beyond the two D1 bands
   * - MP
     - pfet_01v8
     - 24 fingers of 8 um, L 0.4 um
     - gain ring, own n-well at the right end of M4's upper half
   * - RL
     - res_high_po_5p73
     - 4 strips of L 4.4 um in parallel
     - above the gain ring, over the middle of M4's upper half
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
     - under the centre of the gain ring, upper head on the RFIN neck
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
     - centre of M1's two rows, on the plate over them, which joins the met3 rail under RFB and the other two rings
   * - RFIN
     - met2
     - centre of the lower strap of M1's gate frame, where the neck to RFB leaves it
   * - RFOUT
     - met2
     - bus between MS and MB
   * - VG2B
     - met1
     - left side of the gate frame of M4's upper half, which reaches RB on met4 from the lower half's right side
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
     - 12,080 um2
     - ``signoff run signoff/lna_core.toml``
   * - RFIN wiring to the ends of M1's gate poly
     - 0.83 ohm
     - ``$PYTHON_EXE layout/wiring.py`` after ``signoff extract signoff/lna_core.toml lna_core``, the steps that ``make layout`` runs
   * - M1's gate poly, lumped by Magic
     - 1.00 ohm
     - ``$PYTHON_EXE layout/wiring.py``
   * - M1's source wiring
     - 0.199 ohm
     - ``$PYTHON_EXE layout/wiring.py``
   * - RFIN plus M1's source wiring
     - 1.03 ohm
     - ``$PYTHON_EXE layout/wiring.py``

A single row of 256 fingers of 2.5 um is about 200 um long, three times the earlier row of 128 fingers of 5 um, and its wiring capacitance grew with it. The present drawing folds it into two rows of 128 fingers. The table gives the wiring capacitance of each net, summed over the capacitors of the extracted netlist (extracted layout). The present drawing's column comes from ``signoff extract signoff/lna_core.toml lna_core``, the single row's from the same command on that drawing, and the 5 um row's from the netlist that signoff extracted for a warmed-bench run at ss_hot on that drawing.

.. list-table::
   :header-rows: 1

   * - Net
     - 128 fingers of 5 um
     - one row of 256 fingers of 2.5 um
     - two rows of 128 fingers of 2.5 um
   * - RFIN
     - 104 fF
     - 394 fF
     - 222 fF
   * - D1
     - 214 fF
     - 437 fF
     - 277 fF
   * - OUT
     - 127 fF
     - 210 fF
     - 159 fF
   * - VG2B
     - 44 fF
     - 125 fF
     - 118 fF

RFIN's wiring capacitance and the slower output node turn the input capacitive. On the single row at ss_hot, on the extraction with wiring resistance, the input read 37 - j47 ohm at 2.37 GHz and S11 -5.7 dB, where the schematic reads -11.5 dB. Removing RFIN's wiring capacitors alone from that netlist gave -8.0 dB, and removing OUT's and D1's alone gave -8.1 dB. doc/failures.rst (Input match lost on the extraction with wiring resistance) records the attempts, of which the folded drawing is the first.

The rf bench reads as follows at the nominal run of each corner in the fresh-clone ``.ci/run`` at the commit that folded M1 (signoff/almada_lna_rc.toml, extracted layout with wiring resistance). The gain lies from 12.83 dB (ss_hot_rlow) to 14.25 dB (ff_cold), with 14.06 dB at tt. The noise figure is 4.00 dB at tt and 4.97 dB at ss_hot, and meets its row at every corner. S11 reads -9.25 dB at tt and misses the -8 dB row at ss_hot (-6.81 dB) and ss_cold (-7.77 dB). S11 and the rows that follow the search to code 31 at ss_hot_rlow are listed in signoff/pending with these figures. ``make test`` prints the nominal gain, S11, noise figure and tone gain of both extractions side by side at every corner.

Use
---

``make layout`` draws the core, runs ``signoff run signoff/lna_core.toml`` (checks, the core bench and the planted fault), extracts the core, prints the wiring resistance, and runs the rf bench on the extraction at tt. ``make test`` draws the core before its sign-off runs.
