* cascode common-source gain stage
.subckt lna_gain VDD VSS IN OUT VCAS VBP

* input device, 48 fingers near gm/Id of 12 at 4 mA
XM1 D1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=34.8 pd=253.92 ps=253.92

* cascode at the load current only, small for a high cascode-node pole
XM4 OUT VCAS D1 VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=14.5 pd=105.8 ps=105.8

* bleed source, half of the M1 current at 30 IDAC
XMP D1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=9 ad=13.05 as=13.05 pd=50.22 ps=50.22

* load, two 5.73 um strips in parallel for about 156 ohm
XRL1 VDD OUT VSS sky130_fd_pr__res_high_po_5p73 l=4.8
XRL2 VDD OUT VSS sky130_fd_pr__res_high_po_5p73 l=4.8

* estimated wire loads
CW1 D1 VSS 10f
CW2 OUT VSS 15f
.ends lna_gain
