* replica gain sensor, step string and tie to RFIN
.subckt lna_sense VDD VSS RFIN VCAS VBP VSTRP VSTRN SEN SENB SETTLE SETTLEB STEP STEPB VA VB RA RB

* replica A, lna_gain at eighth width and current with a load of 8 RL
XM1A DA GA VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=32 ad=11.6 as=11.6 pd=89.28 ps=89.28 $ eighth of M1, same finger
XM4A VA VCAS DA VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=12 ad=4.35 as=4.35 pd=33.48 ps=33.48 $ eighth of M4, same finger
XMPA DA BG VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.4 nf=3 ad=6.96 as=6.96 pd=25.74 ps=25.74 $ eighth of the bleed source, same finger
XRLA1 VDD LA VSS sky130_fd_pr__res_high_po_5p73 l=4.4 $ two RL strips in series, 8 RL
XRLA2 LA VA VSS sky130_fd_pr__res_high_po_5p73 l=4.4

* replica B
XM1B DB GB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=32 ad=11.6 as=11.6 pd=89.28 ps=89.28 $ eighth of M1, same finger
XM4B VB VCAS DB VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=12 ad=4.35 as=4.35 pd=33.48 ps=33.48 $ eighth of M4, same finger
XMPB DB BG VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.4 nf=3 ad=6.96 as=6.96 pd=25.74 ps=25.74 $ eighth of the bleed source, same finger
XRLB1 VDD LB VSS sky130_fd_pr__res_high_po_5p73 l=4.4 $ two RL strips in series, 8 RL
XRLB2 LB VB VSS sky130_fd_pr__res_high_po_5p73 l=4.4

* replica bleeds switched at their gates, on VBP while sensing and at VDD when off
* No switch is placed in series with the bleeds, because at ss and 85 C its source would sit near
* 1.3 V and starve them, and the replicas' loads would carry the difference.
XNBG VBP SEN BG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, VBP sits below 0.5 V where an NMOS passes it well
XPBG BG SEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds the idle gates at VDD

* gate hold capacitors, 1 pF against frozen noise
XCGA GA VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
XCGB GB VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF

* string, 16 units of dV/2 between 10 uA source and sink, one unit a 0.69 um strip
XMQP SP VSTRP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=12.58 ps=12.58 $ 10 uA mirror of VSTRP, long for matching
XMQPS U8 SENB SP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, small drop at 10 uA
XRS0 U8 U7 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRS1 U7 U6 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRS2 U6 U5 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRS3 U5 U4 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRS4 U4 U3 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRS5 U3 U2 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRS6 U2 U1 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRS7 U1 C VSS sky130_fd_pr__res_high_po_0p69 l=2
XRS8 C L1 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRS9 L1 L2 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRS10 L2 L3 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRS11 L3 L4 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRS12 L4 L5 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRS13 L5 L6 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRS14 L6 L7 VSS sky130_fd_pr__res_high_po_0p69 l=2
XRS15 L7 L8 VSS sky130_fd_pr__res_high_po_0p69 l=2
XMQNS L8 SEN SN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, small drop at 10 uA
XMQN SN VSTRN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA mirror of VSTRN, long for matching

* tie of the centre to RFIN, only while calibrating
* switches are low-VT NMOS with PMOS, because their nodes sit near 0.8 V where a plain NMOS is weak at ss_cold
XRT C T VSS sky130_fd_pr__res_high_po_0p69 l=1.7 $ about 1 kohm
XNT T SEN RFIN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, the tie carries the string imbalance
XPT T SENB RFIN VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, the tie carries the string imbalance

* replica gates, centre while settling, one unit either side at STEP
* switches are 4 um so that 1 pF settles within the phase at ss_cold
XNA0 C SETTLE GA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPA0 C SETTLEB GA VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNA1 L1 STEP GA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPA1 L1 STEPB GA VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB0 C SETTLE GB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB0 C SETTLEB GB VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB1 U1 STEP GB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB1 U1 STEPB GB VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference plates, centre while settling, k = 8 units either side at STEP, switches as for the gates
XNRA0 C SETTLE RA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPRA0 C SETTLEB RA VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNRA1 L8 STEP RA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPRA1 L8 STEPB RA VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNRB0 C SETTLE RB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPRB0 C SETTLEB RB VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNRB1 U8 STEP RB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPRB1 U8 STEPB RB VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* off state, replicas cut and every switched node held low by minimum pull-downs
XMOGA GA SENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOGB GB SENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMORA RA SENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMORB RB SENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOC C SENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads, the replica outputs run to the comparator
CW1 VA VSS 15f
CW2 VB VSS 15f
CW3 C VSS 5f
.ends lna_sense
