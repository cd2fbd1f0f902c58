* replica with the finger of the first drawn M1 and a cascode at 0.18 um
.subckt replica VDD VSS G VCAS V
XM1A D G VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=11.6 pd=84.64 ps=84.64
XM4A V VCAS D VSS sky130_fd_pr__nfet_01v8 w=30 l=0.18 nf=12 ad=4.35 as=4.35 pd=33.48 ps=33.48
.ends replica
