* common-drain output buffer to the mixer
.subckt lna_buf VDD VSS OUT RFOUT VBB VSINK

* coupling from the stage output
XCB OUT G sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* gate bias feed
XRBB VBB G VSS sky130_fd_pr__res_high_po_0p35 l=18

* follower in an isolated p-well, no body effect on the gain
XMB VDD G RFOUT RFOUT sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=14.5 pd=105.8 ps=105.8

* sink, long channel so that its noise current into RFOUT stays low
XMS RFOUT VSINK VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48
.ends lna_buf
