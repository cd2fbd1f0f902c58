.subckt lna_comp VDD VSS VA VB RA RB AZ AZB LATCH EN ENB IB COMP

* bias
XMBD IB IB BIAS_SOURCE VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as tail, low overdrive
XMBS BIAS_SOURCE EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, 5 mV drop
XMIO IB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds ib high, minimum

* input capacitors
* Bottom plates face the driven pins, so the substrate capacitance stays off P and N.
XCA P VA sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF, 0.42 coupling
XCRA P RA sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ equal to replica capacitor
XCB N VB sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF, 0.42 coupling
XCRB N RB sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ equal to replica capacitor

* preamplifier
* The pair is low-threshold because auto-zero puts its gates at the load output, about 0.9 V.
XMT TAIL IB TAIL_SOURCE VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA, 1:1 mirror
XMTS TAIL_SOURCE EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches bias enable
XMP OUTN P TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, high gm/id
XMN OUTP N TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, high gm/id
XRN VDD OUTN VSS sky130_fd_pr__res_high_po_0p35 l=95 $ 95 kohm, gain near 14
XRP VDD OUTP VSS sky130_fd_pr__res_high_po_0p35 l=95 $ 95 kohm, gain near 14
XMOP P EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off pull-up, minimum
XMON N EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off pull-up, minimum

* auto-zero switches, 2 um so that they settle within the phase at ss_cold
XMZPN P AZ OUTN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMZPP P AZB OUTN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMZNN N AZ OUTP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMZNP N AZB OUTP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch clock, low while disabled
XMCP1 CLOCK_B LATCH VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small, low leakage
XMCP2 CLOCK_B EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small, low leakage
XMCN1 CLOCK_B LATCH CLOCK_STACK VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ doubled for stack
XMCN2 CLOCK_STACK EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ doubled for stack
XMKP CLOCK CLOCK_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives tail and resets
XMKN CLOCK CLOCK_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives tail and resets

* strongarm
XMST ARM_TAIL CLOCK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast evaluate
XMSA ARM_A OUTP ARM_TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area for offset
XMSB ARM_B OUTN ARM_TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area for offset
XMNA ARM_OUT_A ARM_OUT_B ARM_A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, fast regeneration
XMNB ARM_OUT_B ARM_OUT_A ARM_B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, fast regeneration
XMPA ARM_OUT_A ARM_OUT_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, fast regeneration
XMPB ARM_OUT_B ARM_OUT_A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, fast regeneration
XMRA ARM_OUT_A CLOCK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ reset within 1 ns
XMRB ARM_OUT_B CLOCK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ reset within 1 ns
XMRXA ARM_A CLOCK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ clears last decision
XMRXB ARM_B CLOCK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ clears last decision

* equal loads on the strongarm outputs
XMIAP SET ARM_OUT_A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light load, symmetric
XMIAN SET ARM_OUT_A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load, symmetric
XMIBP RESET ARM_OUT_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light load, symmetric
XMIBN RESET ARM_OUT_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load, symmetric

* sr latch, cleared while disabled
XMQP1 Q_STACK1 RESET VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ three in series
XMQP2 Q_STACK2 QB Q_STACK1 VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ three in series
XMQP3 Q ENB Q_STACK2 VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ three in series
XMQN1 Q RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMQN2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMQN3 Q ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMBP1 QB_STACK SET VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series
XMBP2 QB Q QB_STACK VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series
XMBN1 QB SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMBN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* output, low while disabled
XMDP1 OUTPUT_STACK QB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives buf_2 input
XMDP2 COMP ENB OUTPUT_STACK VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives buf_2 input
XMDN1 COMP QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ drives buf_2 input
XMDN2 COMP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ drives buf_2 input

.ends lna_comp
