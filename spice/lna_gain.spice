* cascode common-source gain stage
.subckt lna_gain VDD VSS IN OUT VCAS VBP

* input device, 72 fingers in moderate inversion, wide for gm against noise
XM1 D1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=72 ad=52.2 as=52.2 pd=380.88 ps=380.88

* cascode at the load current only, small for a high cascode-node pole
XM4 OUT VCAS D1 VSS sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=28 ad=20.3 as=20.3 pd=148.12 ps=148.12

* bleed source, half of the M1 current at 30 IDAC
XMP D1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=9 ad=13.05 as=13.05 pd=50.22 ps=50.22

* load, two 5.73 um strips in parallel for about 105 ohm
XRL1 VDD OUT VSS sky130_fd_pr__res_high_po_5p73 l=3.2
XRL2 VDD OUT VSS sky130_fd_pr__res_high_po_5p73 l=3.2
.ends lna_gain
