* cascode common-source gain stage
.subckt lna_gain VDD VSS IN OUT VCAS VBP

* input device, wide for gm against noise in moderate inversion. Fingers of 2.5 um keep the gate
* poly of each finger short, and every copy of M1 and M4 uses the same finger, because the kit
* fits each width bin apart.
XM1 D1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=640 l=0.15 nf=256 ad=92.8 as=92.8 pd=714.24 ps=714.24

* cascode at the load current only, small for a high cascode-node pole
XM4 OUT VCAS D1 VSS sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=96 ad=34.8 as=34.8 pd=267.84 ps=267.84

* bleed source at 48 IDAC, long and at high overdrive so that its noise current stays low, and wide
* enough that its reference stays in saturation at the highest code that ss_hot_rlow needs
XMP D1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=192 l=0.4 nf=24 ad=55.68 as=55.68 pd=205.92 ps=205.92

* load, four unit strips in parallel for about 80 ohm, a replica load being two strips in series
XRL1 VDD OUT VSS sky130_fd_pr__res_high_po_5p73 l=4.4
XRL2 VDD OUT VSS sky130_fd_pr__res_high_po_5p73 l=4.4
XRL3 VDD OUT VSS sky130_fd_pr__res_high_po_5p73 l=4.4
XRL4 VDD OUT VSS sky130_fd_pr__res_high_po_5p73 l=4.4
.ends lna_gain
