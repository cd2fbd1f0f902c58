* two-finger core as signoff names it, for the port labels only
.subckt lna_core VDD VSS RFIN
X0 VDD RFIN__label4xt0 VSS__label0xt0 VSS__label0xt1 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 VDD RFIN__label4xt1 VSS__label0xt2 VSS__label0xt1 sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends lna_core
