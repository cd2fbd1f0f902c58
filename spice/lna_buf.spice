* common-drain output buffer to the mixer
.subckt lna_buf VDD VSS OUT RFOUT VBB VSINK

* coupling from the stage output
XCB OUT G sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* gate bias feed
XRBB VBB G VSS sky130_fd_pr__res_high_po_0p35 l=18

* follower in an isolated p-well, no body effect on the gain
XMB VDD G RFOUT RFOUT sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=8.7 pd=63.48 ps=63.48

* sink
XMS RFOUT VSINK VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48

* estimated wire loads
CW1 OUT VSS 10f
CW2 RFOUT VSS 15f
.ends lna_buf
