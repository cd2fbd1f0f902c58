* bias DAC, bias network and power-down clamps
.subckt lna_dac VDD VSS IREF EN ENB C0 C1 C2 C3 C4 VG2B VBP VTAIL VSINK VBB VSTRP VSTRN IBC RFIN RFOUT

* reference diode, eight units of 2.5 uA
XMN0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=20.64 ps=20.64 $ eight units, 2.5 uA each

* base branch, B = 21 units, so that code 0 is under the ff_cold need and code 31 over the ss_hot_rlow need by 10%
XMB0 NDAC EN NB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable switch, small drop at 52 uA
XMB1 NB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=42 l=1 nf=21 ad=12.18 as=12.18 pd=54.18 ps=54.18 $ 21 units

* binary branches, 1 2 4 8 16 units, switched by the code
XMS0 NDAC C0 N0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch for one unit
XMU0 N0 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit
XMS1 NDAC C1 N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch for two units
XMU1 N1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units
XMS2 NDAC C2 N2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch for four units
XMU2 N2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32 $ four units
XMS3 NDAC C3 N3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch for eight units
XMU3 N3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=20.64 ps=20.64 $ eight units
XMS4 NDAC C4 N4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch for 16 units
XMU4 N4 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=16 ad=9.28 as=9.28 pd=41.28 ps=41.28 $ 16 units

* DAC current into a wide PMOS diode, weak inversion for headroom in the stack feed
XMPD NDAC NDAC VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=24 ad=69.6 as=69.6 pd=253.92 ps=253.92 $ weak inversion up to 130 uA

* stack feed at 1.25 IDAC, so that M1 runs 160 IDAC
XMPS VG2B NDAC VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=30 ad=87 as=87 pd=317.4 ps=317.4 $ 1.25 times XMPD, wide for a low saturation voltage

* bias stack, M2 copy over M1 copy
XM2C VG2B VG2B MID MID sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=1.45 pd=10.87 ps=10.87 $ two fingers of M2, lower density for headroom
XM1C MID MID VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two fingers of M1

* bleed reference, IDAC folded into a copy of the bleed device at 1/48
* The mirror is wide because VBP falls to about 0.18 V at code 31 at ss and 85 C, and XMNL must stay
* in saturation there for the bleed to follow IDAC.
XMPX NX NDAC VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=24 ad=69.6 as=69.6 pd=253.92 ps=253.92 $ equal to XMPD
XMNX NX NX VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=13.92 as=13.92 pd=54.96 ps=54.96 $ mirror diode at IDAC
XMNL VBP NX VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=13.92 as=13.92 pd=54.96 ps=54.96 $ equal to XMNX
XMPB VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one 48th of the bleed source

* fixed 20 uA PMOS reference from IREF
XMNR NR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=20.64 ps=20.64 $ equal to XMN0, 20 uA
XMPR NR NR VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=23.48 ps=23.48 $ 20 uA diode, long for matching

* follower tail bias, 20 uA into a 1/60 copy of M3
XMPT VTAIL NR VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=23.48 ps=23.48 $ 20 uA
XM3C VTAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one sixtieth of M3

* buffer sink bias, 40 uA into a 1/50 copy of MS
XMPK VSINK NR VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=46.96 ps=46.96 $ 40 uA
XMSC VSINK VSINK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ one fiftieth of MS

* buffer gate bias, copy of MB over a wide diode that sets the RFOUT level
XMPG VBB NR VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=46.96 ps=46.96 $ 40 uA
XMBC VBB VBB NG NG sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one fiftieth of MB
XMGC NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=41.28 ps=41.28 $ wide and long, sets RFOUT near 0.6 V

* string source and sink bias for the sensor, 10 uA each
XMPQ VSTRN NR VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=12.58 ps=12.58 $ 10 uA
XMNQ VSTRN VSTRN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for the string sink
XMPQ2 VSTRP VSTRP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=12.58 ps=12.58 $ diode for the string source
XMNQ2 VSTRP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32 $ four units, 10 uA

* comparator bias, 20 uA
XMPC IBC NR VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=23.48 ps=23.48 $ 20 uA to the comparator

* bias decoupling
XCG2 VG2B VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF
XCBP VDD VBP sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF
XCT VTAIL VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF
XCK VSINK VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF
XCBB VBB VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF

* power-down, every bias node to its off rail through a minimum device
XMD0 IREF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD1 VG2B ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 VTAIL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 VSINK ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4 VBB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD5 NX ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD6 VSTRN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD7 MID ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD8 NG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5 NDAC EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU6 VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU7 NR EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU8 VSTRP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input and output clamps
XMC1 RFIN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, its junction loads RFIN
XMC2 RFOUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, its junction loads RFOUT
.ends lna_dac
