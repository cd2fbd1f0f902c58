* replica gain sensor, step string and tie to RFIN
.subckt lna_sense VDD VSS RFIN VCAS VBP VSTRP VSTRN SEN SENB SETTLE SETTLEB STEP STEPB VA VB RA RB

* replica A, lna_gain at quarter width and current with a load of 4 RL
XM1A DA GA VSS VSS sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=18 ad=13.05 as=13.05 pd=95.22 ps=95.22 $ quarter of M1, same finger
XM4A VA VCAS DA VSS sky130_fd_pr__nfet_01v8 w=35 l=0.15 nf=7 ad=5.08 as=5.08 pd=37.03 ps=37.03 $ quarter of M4
XMPA PA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=11.25 l=0.15 nf=2 ad=3.26 as=3.26 pd=12.41 ps=12.41 $ quarter of the bleed source
XMEA DA SENB PA VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=21.16 ps=21.16 $ cuts the bleed when off, 20 mV drop
XRLA1 VDD NA VSS sky130_fd_pr__res_high_po_5p73 l=3.2 $ two RL strips in series, 4 RL
XRLA2 NA VA VSS sky130_fd_pr__res_high_po_5p73 l=3.2 $ two RL strips in series, 4 RL

* replica B
XM1B DB GB VSS VSS sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=18 ad=13.05 as=13.05 pd=95.22 ps=95.22 $ quarter of M1, same finger
XM4B VB VCAS DB VSS sky130_fd_pr__nfet_01v8 w=35 l=0.15 nf=7 ad=5.08 as=5.08 pd=37.03 ps=37.03 $ quarter of M4
XMPB PB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=11.25 l=0.15 nf=2 ad=3.26 as=3.26 pd=12.41 ps=12.41 $ quarter of the bleed source
XMEB DB SENB PB VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=21.16 ps=21.16 $ cuts the bleed when off, 20 mV drop
XRLB1 VDD NB VSS sky130_fd_pr__res_high_po_5p73 l=3.2 $ two RL strips in series, 4 RL
XRLB2 NB VB VSS sky130_fd_pr__res_high_po_5p73 l=3.2 $ two RL strips in series, 4 RL

* gate hold capacitors, 1 pF against frozen noise
XCGA GA VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
XCGB GB VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF

* string, 14 units of dV/2 between 10 uA source and sink
XMQP SP VSTRP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=12.58 ps=12.58 $ 10 uA mirror of VSTRP, long for matching
XMQPS U7 SENB SP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, small drop at 10 uA
XRS0 U7 U6 VSS sky130_fd_pr__res_high_po_0p69 l=2 $ one unit, dV/2 at 10 uA
XRS1 U6 U5 VSS sky130_fd_pr__res_high_po_0p69 l=2 $ one unit, dV/2 at 10 uA
XRS2 U5 U4 VSS sky130_fd_pr__res_high_po_0p69 l=2 $ one unit, dV/2 at 10 uA
XRS3 U4 U3 VSS sky130_fd_pr__res_high_po_0p69 l=2 $ one unit, dV/2 at 10 uA
XRS4 U3 U2 VSS sky130_fd_pr__res_high_po_0p69 l=2 $ one unit, dV/2 at 10 uA
XRS5 U2 U1 VSS sky130_fd_pr__res_high_po_0p69 l=2 $ one unit, dV/2 at 10 uA
XRS6 U1 C VSS sky130_fd_pr__res_high_po_0p69 l=2 $ one unit, dV/2 at 10 uA
XRS7 C L1 VSS sky130_fd_pr__res_high_po_0p69 l=2 $ one unit, dV/2 at 10 uA
XRS8 L1 L2 VSS sky130_fd_pr__res_high_po_0p69 l=2 $ one unit, dV/2 at 10 uA
XRS9 L2 L3 VSS sky130_fd_pr__res_high_po_0p69 l=2 $ one unit, dV/2 at 10 uA
XRS10 L3 L4 VSS sky130_fd_pr__res_high_po_0p69 l=2 $ one unit, dV/2 at 10 uA
XRS11 L4 L5 VSS sky130_fd_pr__res_high_po_0p69 l=2 $ one unit, dV/2 at 10 uA
XRS12 L5 L6 VSS sky130_fd_pr__res_high_po_0p69 l=2 $ one unit, dV/2 at 10 uA
XRS13 L6 L7 VSS sky130_fd_pr__res_high_po_0p69 l=2 $ one unit, dV/2 at 10 uA
XMQNS L7 SEN SN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, small drop at 10 uA
XMQN SN VSTRN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA mirror of VSTRN, long for matching

* tie of the centre to RFIN, only while calibrating
* switches are low-VT NMOS with PMOS, because their nodes sit near 0.8 V where a plain NMOS is weak at ss_cold
XRT C T VSS sky130_fd_pr__res_high_po_0p69 l=1.7 $ about 1 kohm
XNT T SEN RFIN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, the tie carries the string imbalance
XPT T SENB RFIN VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, the tie carries the string imbalance

* replica gates, centre while settling, one unit either side at STEP
XNA0 C SETTLE GA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 1 pF within the phase at ss_cold
XPA0 C SETTLEB GA VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 1 pF within the phase at ss_cold
XNA1 L1 STEP GA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 1 pF within the phase at ss_cold
XPA1 L1 STEPB GA VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 1 pF within the phase at ss_cold
XNB0 C SETTLE GB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 1 pF within the phase at ss_cold
XPB0 C SETTLEB GB VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 1 pF within the phase at ss_cold
XNB1 U1 STEP GB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 1 pF within the phase at ss_cold
XPB1 U1 STEPB GB VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 1 pF within the phase at ss_cold

* reference plates, centre while settling, k = 7 units either side at STEP
XNRA0 C SETTLE RA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 1 pF within the phase at ss_cold
XPRA0 C SETTLEB RA VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 1 pF within the phase at ss_cold
XNRA1 L7 STEP RA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 1 pF within the phase at ss_cold
XPRA1 L7 STEPB RA VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 1 pF within the phase at ss_cold
XNRB0 C SETTLE RB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 1 pF within the phase at ss_cold
XPRB0 C SETTLEB RB VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 1 pF within the phase at ss_cold
XNRB1 U7 STEP RB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 1 pF within the phase at ss_cold
XPRB1 U7 STEPB RB VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 1 pF within the phase at ss_cold

* off state, replicas cut and every switched node held low
XMOGA GA SENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pull-down
XMOGB GB SENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pull-down
XMORA RA SENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pull-down
XMORB RB SENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pull-down
XMOC C SENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pull-down

* estimated wire loads, the replica outputs run to the comparator
CW1 VA VSS 15f
CW2 VB VSS 15f
CW3 C VSS 5f
.ends lna_sense
