almada_lna core alone, gain at 2.44 GHz with the bias network of the DAC
.include $ROOT/benches/board.spice

* DAC current at the code that the calibration holds at this corner
.param unit=2.5u base=21
.param idac={unit*(base+code)}

vdd vdd 0 {vdd}

* cascode and follower bias, 1.25 IDAC into copies of M2 over M1
ifeed vdd vg2b {1.25*idac}
xm2c vg2b vg2b mid mid sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm1c mid mid 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcg2 vg2b 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* bleed source gate, IDAC out of a one-48th copy of MP
ibleed vbp 0 {idac}
xmpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* follower tail, 20 uA into a one-sixtieth copy of M3
itail vdd vtail 20u
xm3c vtail vtail 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xct vtail 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* buffer sink, 40 uA into a one-fiftieth copy of MS
isink vdd vsink 40u
xmsc vsink vsink 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.35 as=0.35 pd=2.98 ps=2.98
xck vsink 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* buffer gate, 40 uA into a one-fiftieth copy of MB over the level diode
ibuffer vdd vbb 40u
xmbc vbb vbb ng ng sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgc ng ng 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=10.32 ps=10.32
xcbb vbb 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

xcore vdd 0 rf_pin rfout vg2b vg2b vbp vtail vsink vbb lna_core

vrf rf_src 0 dc 0 ac 1
xinput rf_src rf_pin board_input
xload rfout mix mixer_load

.options klu

.control
ac lin 1 2.44g 2.44g
let gain_db = db(v(mix)/v(rf_pin))
echo "gain_db = $&gain_db"
.endc
.end
