* analog part of the IP, with the standard-cell buffers of every digital net
.subckt lna_analog VDD VSS RFIN RFOUT IREF ENA CODE0 CODE1 CODE2 CODE3 CODE4 SENSE_EN AZ STEP COMP_CLK COMP

* digital inputs
xbena ENA VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_2
xiena EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_2
xbc0 CODE0 VSS VSS VDD VDD C0 sky130_fd_sc_hd__buf_2
xbc1 CODE1 VSS VSS VDD VDD C1 sky130_fd_sc_hd__buf_2
xbc2 CODE2 VSS VSS VDD VDD C2 sky130_fd_sc_hd__buf_2
xbc3 CODE3 VSS VSS VDD VDD C3 sky130_fd_sc_hd__buf_2
xbc4 CODE4 VSS VSS VDD VDD C4 sky130_fd_sc_hd__buf_2
xbsen SENSE_EN VSS VSS VDD VDD SEN sky130_fd_sc_hd__buf_2
xisen SEN VSS VSS VDD VDD SENB sky130_fd_sc_hd__inv_2
xbstep STEP VSS VSS VDD VDD STP sky130_fd_sc_hd__buf_2
xistep STP VSS VSS VDD VDD STPB sky130_fd_sc_hd__inv_2
xbaz AZ VSS VSS VDD VDD AZI sky130_fd_sc_hd__buf_2
xiaz AZI VSS VSS VDD VDD AZB sky130_fd_sc_hd__inv_2
xblat COMP_CLK VSS VSS VDD VDD LATCH sky130_fd_sc_hd__buf_2

* settle phase, sensor enabled and not stepping
xnset STP SENB VSS VSS VDD VDD SETTLE sky130_fd_sc_hd__nor2_1
xiset SETTLE VSS VSS VDD VDD SETTLEB sky130_fd_sc_hd__inv_2

* decision out
xbcomp DEC VSS VSS VDD VDD COMP sky130_fd_sc_hd__buf_2

* blocks
* the cascode gate shares the follower's bias until it has a generator of its own
xcore VDD VSS RFIN RFOUT VG2B VG2B VBP VTAIL VSINK VBB lna_core
xdac VDD VSS IREF EN ENB C0 C1 C2 C3 C4 VG2B VBP VTAIL VSINK VBB VSTRP VSTRN IBC RFIN RFOUT lna_dac
xsense VDD VSS RFIN VG2B VBP VSTRP VSTRN SEN SENB SETTLE SETTLEB STP STPB VA VB RA RB lna_sense
xcomp VDD VSS VA VB RA RB AZI AZB LATCH SEN SENB IBC DEC lna_comp
xdecap VDD VSS lna_decap
.ends lna_analog
