* two fingers contacted at both ends: 1 ohm from the port to each bar, two 100 ohm poly
* halves in each finger, 2 ohm from the port to each source
.subckt flat label16x label0x label4x
X0 label16x label4x.t0 label0x.t0 label0x.t1 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 label16x label4x.t1 label0x.t2 label0x.t1 sky130_fd_pr__nfet_01v8 w=5 l=0.15
R0 label4x label4x.n0 1
R1 label4x label4x.n1 1
R2 label4x.n0 label4x.t0 100
R3 label4x.n1 label4x.t0 100
R4 label4x.n0 label4x.t1 100
R5 label4x.n1 label4x.t1 100
R6 label0x label0x.t0 2
R7 label0x label0x.t2 2
R8 label0x label0x.t1 7
.ends flat
