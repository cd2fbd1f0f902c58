* replica whose input device has lost its width
.subckt replica VDD VSS G D
XM1A D G VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 nf=32
.ends replica
