* a core with no nfet on RFIN
.subckt flat label0x label4x
R0 label4x label4x.n0 1
R1 label0x label0x.n0 1
.ends flat
