Core layout
===========

lna_core is the drawn part of the IP. It holds the gain stage (lna_gain), the active shunt feedback (lna_fb) and the output buffer (lna_buf). layout/lna_core.py draws it with klayout.db into build/layout/lna_core.gds, and signoff/lna_core.toml checks it as an analog cell: DRC in the kit's KLayout deck and in Magic's full rules, LVS in netgen against spice/lna_core.spice and its three subcircuits, and extraction with wiring resistance. The benches of signoff/almada_lna.toml simulate that extraction in place of the core's schematic.

.. image:: lna_core_layout.png
   :width: 100%

The picture is written by layout/plot_core.py from the GDS (``make layout-plot``).

Floorplan
---------

The gain stage sits on the left in its own substrate guard ring. M1 is folded into two rows of 128 fingers, one above the other across the middle of the ring, which share the gate bar between them, so that M1 has three gate bars of the row's length where two separate rows would have four. The diffusion of each row is split into islands of two fingers that share a drain, so that each finger has a source column of its own, and the two source columns that face each other across a split share their metal. The sources of both rows rise along their whole length to met2 and to one met3 plate over both rows and the shared bar, with a met4 plate over it, and the VSS label sits on the met4 plate at the centre of the rows. The plates cover the rows only, so that no VSS plate lies over the gate straps, D1, OUT or VCAS. They continue over the ring's right side to the VSS trunk, a 6 um column of met2, met3 and met4 that runs down beside the ring to the cell's lower edge. The guard ring does not carry M1's source current. Its met1 meets VSS at one point only, a met1 tab from its right side to the trunk level with M1's rows, and its left and right sides are widened outwards on met1, because M1's body reaches VSS along the ring.

The drains of the lower row leave at its lower end and those of the upper row at its upper end, each to a D1 band of met2 under met3 beyond the gate frame. Each half of M4 stands beyond one D1 band, in four segments spread along M1, the lower half along the whole of M1 and the upper half from M1's left end up to MP's n-well. The two D1 bands are joined on met4 at the left end of the rows.

M1's gate frame is a met1 strap below the lower row, a met1 strap over the shared bar and a met1 strap above the upper row, joined at both ends and by a joiner at the centre of the rows, where each row is split in two halves. The shared strap and the centre joiner carry met2 as well, because no source or drain crosses them. The outer straps are 0.6 um high, and the drains cross them on met2. The frame is fed at the centre of its lower strap, where the RFIN label sits. From there a met2 neck runs down across the lower D1 band, the gap between the middle segments of M4's lower half, the ring and the lower OUT band to the upper head of RFB, which stands under the centre of the ring. The pin, RFB and the frame thus meet at one point without a trunk along the row. The bands that the neck crosses leave their met2 open there and continue on met3. RFB's lower head rises to met4, and FS, the follower's low-impedance source, takes the long run on met4 under the gain ring to the feedback column and up to its bus.

The drains of each half of M4 leave to an OUT band of met2 and met3 beyond the ring, below it for the lower half and above it for the upper half, and the two bands are joined by a 2.5 um met4 link outside the ring's left side. Both bands carry met4 as well near the link, the upper one as far as RL, because there the lower half's current and that of the upper half's left end add up. RL stands on the upper OUT band over the middle of M4's upper half, with its lower heads on the band, and OUT rises on met4 beside RL's last strip. MP sits at the right end of the upper M4 level in an n-well of its own inside the same ring, above a row of substrate taps that separates it from the upper D1 band and M1 and joins the ring's right side, its drains down on the upper D1 band and its sources on a met2 bar that rises on met3 to the VDD strap. The gate frames of M4's two halves are joined on met2 at their left ends, where VCAS leaves on met2 under the OUT link to the cell's left edge.

Every transistor row has its gates contacted at both ends. Each gate end has two poly contacts on a poly bar, and the met1 straps above and below the row are joined at both sides into one frame. The mcon of each gate end sits in the contact row next to the diffusion, so that a narrow strap reaches it. Apart from M1's sources, source and drain columns reach met2 only at the end that faces their band, so that source and drain strips do not run side by side along the fingers. The drains of M1 and MP and both columns of M4 go further and stay on li along the fingers, with met1 only in the window at that end, because their met1 beside the sources and gates added about a fifth of the wiring capacitance of D1. A floating poly line stands 0.1 um off each end of every segment of M1 and M4, so that the end gates are printed in the same surroundings as the inner ones.

The feedback column and the buffer column stand to the right. Each has its sink (M3, MS) in a substrate ring at the bottom, and its follower (M2, MB) above it in an isolated p-well: a deep n-well with an n-well ring tied to VDD and a p-tap ring tied to the follower's source. The sink drains, the follower sources and the body ring meet on a met2 bus between them, which is FS in the feedback column and RFOUT in the buffer column. The followers' drains rise through the rings to the VDD strap. RB and RBB stand beside their followers. The coupling capacitors CC and CB sit above the VDD strap, with OUT reaching their top plates on met4 and the follower gates reaching their bottom plates on met2. Between the gain ring and the feedback column stand the VSS trunk, VBP's riser from the right joiner of MP's frame, VG2B's riser from RB's lower head, and RB. VTAIL and VSINK leave the right joiners of the sinks' frames on met4, and VBB leaves RBB's lower head on met4, each down to the cell's lower edge. VDD runs across the cell above the tallest part as a 6 um strap of met3 and met4, open on met4 where OUT rises to the coupling capacitors, and VSS also runs under the two columns as a met3 rail joined to the trunk.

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
     - above the VDD strap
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
     - above the VDD strap

Macro view
----------

Every port but RFIN has pin geometry at the cell's edge, on the metal named below, and layout/lna_core.py writes a LEF view of the cell beside the GDS (build/layout/lna_core.lef). The LEF gives the cell's outline, each pin's shapes, and every layer from li1 to met4 as obstruction apart from the pins on it. signoff's lef check in signoff/lna_core.toml judges it against the drawing. The script moves the outline's lower left corner to the origin. VSS has a second pin on the met4 plate over M1's rows, and the level above should join VSS there on met5 as well as at the edge, because the extraction reads M1's source wiring from the label on that plate.

RFIN's pin stays at the centre of M1's gate frame, where its neck to RFB leaves the lower strap. Taken to the lower edge on a foot of met2 to met4 beside RFB, it put the neck in series with the input, and RFIN's wiring to M1's gate poly read 2.89 ohm against 0.83 ohm (doc/failures.rst, RFIN pin at the cell's edge). signoff/pending lists it as rfin_pin.

.. list-table::
   :header-rows: 1

   * - Port
     - Pin layer
     - Place
   * - VDD
     - met4
     - both ends of the VDD strap, the label on its met3 at the right end
   * - VSS
     - met3, met4
     - foot of the trunk and right end of the rail under the columns on met3, and the met4 plate over M1's rows, where the label sits
   * - RFIN
     - met2
     - centre of the lower strap of M1's gate frame, inside the cell (rfin_pin)
   * - RFOUT
     - met3
     - right edge, on the end of the bus between MS and MB
   * - VCAS
     - met2
     - left edge, from the join of M4's two gate frames
   * - VG2B
     - met2
     - lower edge, from RB's lower head
   * - VBP
     - met2
     - lower edge, from the right joiner of MP's gate frame
   * - VTAIL
     - met4
     - lower edge, from the right joiner of M3's gate frame
   * - VSINK
     - met4
     - lower edge, from the right joiner of MS's gate frame
   * - VBB
     - met4
     - lower edge, from RBB's lower head

Current density
---------------

Every wire and via of the core carries at most half of the kit's average current limit at a junction temperature of 90 C, from its technology LEF, at the currents of code 31 at 85 C. Those currents (M1 21.5 mA, M4 and RL 15.9 mA, MP 5.6 mA, M2 and M3 1.4 mA, MB and MS 2.1 mA) are the largest of the schematic's operating points with lna_dac at code 31 at ss with low resistors and 1.71 V, ff with low resistors and 1.71 V, and ff with high resistors and 1.89 V, all at 85 C, rounded up, with M1's taken as the sum of M4's and MP's. No held code draws more.

layout/lna_core.py records each conductor as it draws it with the current that it carries. A source or drain column carries the current of the fingers beside it through its mcon, via and via2 fields and its met1 and met2 strips. A band, plate or strap carries the largest sum, along its length, of the currents that its columns, links and pins put in or take out, and stacked layers share it in proportion to their conductance. A link or trunk carries the whole of what it joins. li and licon have no limit in the technology LEF and are not recorded. The script prints the worst fraction of the limit of each net, and it stops without writing the GDS when one is above one half. The present drawing prints the following (``$PYTHON_EXE layout/lna_core.py``, on the drawing at the commit that this file is part of).

.. list-table::
   :header-rows: 1

   * - Net
     - Worst fraction of the limit
     - Where
   * - D1
     - 0.46
     - M4 column, met1 in the window at its end
   * - OUT
     - 0.47
     - link between the two OUT bands, met4
   * - VDD
     - 0.42
     - MP column, met1
   * - VSS
     - 0.40
     - M3 column, via
   * - FS
     - 0.40
     - M3 column, via
   * - RFOUT
     - 0.24
     - MS column, via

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
     - 16 devices after merging and 10 ports match
     - ``signoff run signoff/lna_core.toml``
   * - Planted fault (no deep n-well under the followers)
     - caught by LVS
     - ``signoff run signoff/lna_core.toml``
   * - LEF view against the drawing
     - size, pins on their nets' metal, all metal under a pin or obstruction
     - ``signoff run signoff/lna_core.toml``
   * - Area
     - 13,523 um2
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

A single row of 256 fingers of 2.5 um is about 200 um long, three times the earlier row of 128 fingers of 5 um, and its wiring capacitance grew with it. The folded drawing puts it into two rows of 128 fingers, and the macro adds the pins, the supply straps, the guard ring's joint, the tap row and the dummy poly to the folded drawing. The table gives the wiring capacitance of each net, summed over the capacitors of the extracted netlist (extracted layout). The macro's column is printed by ``$PYTHON_EXE layout/wiring.py`` after ``signoff extract signoff/lna_core.toml lna_core``, the folded drawing's and the single row's come from the same command on those drawings, and the 5 um row's from the netlist that signoff extracted for a warmed-bench run at ss_hot on that drawing. The M4 frame's net is VG2B on the earlier drawings and VCAS on the macro.

.. list-table::
   :header-rows: 1

   * - Net
     - 128 fingers of 5 um
     - one row of 256 fingers of 2.5 um
     - two rows of 128 fingers of 2.5 um
     - macro
   * - RFIN
     - 104 fF
     - 394 fF
     - 222 fF
     - 222.5 fF
   * - D1
     - 214 fF
     - 437 fF
     - 277 fF
     - 279.6 fF
   * - OUT
     - 127 fF
     - 210 fF
     - 159 fF
     - 168.6 fF
   * - M4's gate frame
     - 44 fF
     - 125 fF
     - 118 fF
     - 115.8 fF

D1 gained 3 fF from its wider met4 link and MP's longer drain columns, and OUT gained 9 fF from its wider link and the met4 on its bands, which the current density needs (doc/failures.rst, Current density of the macro).

RFIN's wiring capacitance and the slower output node turn the input capacitive. On the single row at ss_hot, on the extraction with wiring resistance, the input read 37 - j47 ohm at 2.37 GHz and S11 -5.7 dB, where the schematic reads -11.5 dB. Removing RFIN's wiring capacitors alone from that netlist gave -8.0 dB, and removing OUT's and D1's alone gave -8.1 dB. doc/failures.rst (Input match lost on the extraction with wiring resistance) records the attempts, of which the folded drawing is the first.

The rf bench reads as follows at the nominal run of each corner in the fresh-clone ``.ci/run`` with the bleed mirror and the replicas' bleeds of doc/failures.rst (Calibrated gain at the top of the DAC at ss_hot_rlow), on the macro drawing (signoff/almada_lna_rc.toml, extracted layout with wiring resistance). The gain lies from 13.07 dB (ss_hot) to 14.01 dB (ff_cold), with 13.83 dB at tt. The noise figure is 4.05 dB at tt and 5.033 dB at ss_hot, where it misses its row by 0.033 dB, against 4.964 dB on the folded drawing before the macro (doc/failures.rst, Input match and noise figure of the macro at ss_hot), of which 0.016 dB comes from the bleed, which now follows IDAC at every code. S11 reads -8.96 dB at tt and misses the -8 dB row at ss_hot (-6.57 dB) and ss_cold (-7.44 dB). These rows are listed in signoff/pending with these figures. ``make test`` prints the nominal gain, S11, noise figure and tone gain of both extractions side by side at every corner.

Use
---

``make layout`` draws the core and prints its current-density table, runs ``signoff run signoff/lna_core.toml`` (checks, the LEF view, the core bench and the planted fault), extracts the core, prints the wiring resistance and the wiring capacitance of RFIN, D1 and OUT, and runs the rf bench on the extraction at tt. ``make test`` draws the core before its sign-off runs.
