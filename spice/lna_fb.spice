* active shunt feedback, follower and feedback resistor
.subckt lna_fb VDD VSS OUT IN VG2B VTAIL

* coupling from the stage output to the follower gate
XCC OUT G sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* gate bias feed, about 5 kohm, above 20 RL so that it does not load the output, and low
* enough that the follower gate settles within a bit after a code step, since the loop multiplies CC
XRB VG2B G VSS sky130_fd_pr__res_high_po_0p35 l=4.2

* follower in an isolated p-well with its body on its source, low VT for stack headroom
* At 0.25 um the low-VT device has a lower threshold and almost no drain-induced barrier lowering,
* which at 0.15 um moved M1's gate with the supply.
XM2 VDD G FS FS sky130_fd_pr__nfet_01v8_lvt w=125 l=0.25 nf=25 ad=18.13 as=18.13 pd=132.25 ps=132.25

* tail, long channel for low noise into the follower source
XM3 FS VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48

* feedback resistor, DC-coupled so that it also biases the M1 gate
XRFB FS IN VSS sky130_fd_pr__res_high_po_5p73 l=4.1 $ sets the input resistance near 50 ohm with k = 8
.ends lna_fb
