* cascode common-source gain stage
.subckt lna_gain VDD VSS IN OUT VCAS VBP

* input device, 128 fingers in moderate inversion, wide for gm against noise
XM1 D1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=640 l=0.15 nf=128 ad=92.8 as=92.8 pd=677.12 ps=677.12

* cascode at the load current only, small for a high cascode-node pole
XM4 OUT VCAS D1 VSS sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=34.8 pd=253.92 ps=253.92

* bleed source at 48 IDAC, long and at high overdrive so that its noise current stays low
XMP D1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.4 nf=12 ad=27.84 as=27.84 pd=102.96 ps=102.96

* load, four unit strips in parallel for about 80 ohm, a replica load being two strips in series
XRL1 VDD OUT VSS sky130_fd_pr__res_high_po_5p73 l=4.4
XRL2 VDD OUT VSS sky130_fd_pr__res_high_po_5p73 l=4.4
XRL3 VDD OUT VSS sky130_fd_pr__res_high_po_5p73 l=4.4
XRL4 VDD OUT VSS sky130_fd_pr__res_high_po_5p73 l=4.4
.ends lna_gain
