* common-drain output buffer to the mixer
.subckt lna_buf VDD VSS OUT RFOUT VBB VSINK

* coupling from the stage output
XCB OUT G sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* gate bias feed
XRBB VBB G VSS sky130_fd_pr__res_high_po_0p35 l=18

* follower in an isolated p-well, no body effect on the gain, low VT for the gate-bias feed's headroom
XMB VDD G RFOUT RFOUT sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 nf=30 ad=21.75 as=21.75 pd=158.7 ps=158.7

* sink, long channel, overdrive set between its saturation margin and its noise current into RFOUT
XMS RFOUT VSINK VSS VSS sky130_fd_pr__nfet_01v8 w=75 l=1 nf=15 ad=10.88 as=10.88 pd=79.35 ps=79.35
.ends lna_buf
