* two-finger core as signoff names it, for the port labels and the wiring capacitance
.subckt lna_core VDD VSS RFIN
X0 VDD RFIN__label4xt0 VSS__label0xt0 VSS__label0xt1 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 VDD RFIN__label4xt1 VSS__label0xt2 VSS__label0xt1 sky130_fd_pr__nfet_01v8 w=5 l=0.15
C0 RFIN__label4xt0 VSS__label0xt0 1e-15
C1 RFIN__label4xt1 xgain_d1__a_1_2 2e-15
C2 xgain_d1__a_3_4 out__a_5_6 3.5e-15
C3 out__a_5_6 out__a_7_8 5e-15
.ends lna_core
