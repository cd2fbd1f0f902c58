almada_lna power-down with ENA low
.include $ROOT/spice/lna_analog.spice
.include $ROOT/benches/board.spice

* supply ramp and reference as at start-up, every digital pin low
vdd vdd 0 pwl(0 0 10n 0 210n {vdd})
iref vdd iref pwl(0 0 10n 0 210n 20u)
vena ena_pin 0 0
vcode code_pin 0 0
vsense sense_en_pin 0 0
vaz az_pin 0 0
vstep step_pin 0 0
vlatch comp_clk_pin 0 0
xdut vdd 0 rfin rfout iref ena_pin code_pin code_pin code_pin code_pin code_pin
+ sense_en_pin az_pin step_pin comp_clk_pin comp_pin lna_analog

* board source and mixer input
vrf rf_src 0 0
xinput rf_src rfin board_input
xload rfout mix mixer_load

.options klu

.control
save v(vdd) i(vdd) v(rfin) v(rfout) v(xdut.vg2b) v(xdut.vtail) v(xdut.vsink) v(xdut.vbb) v(xdut.xcore.xfeedback.g) v(xdut.xcore.xfeedback.fs) v(xdut.xcore.xgain.d1) v(iref) v(xdut.xdac.mid) v(xdut.xdac.ng) v(xdut.xsense.c)
tran 1n 2u 0 10n

* pins and bias nodes that must sit at VSS, highest over the last microsecond
meas tran rfin_v max v(rfin) from=1u to=2u
meas tran rfout_v max v(rfout) from=1u to=2u
meas tran vg2b_v max v(xdut.vg2b) from=1u to=2u
meas tran vtail_v max v(xdut.vtail) from=1u to=2u
meas tran vsink_v max v(xdut.vsink) from=1u to=2u
meas tran vbb_v max v(xdut.vbb) from=1u to=2u
meas tran follower_gate_v max v(xdut.xcore.xfeedback.g) from=1u to=2u
meas tran follower_source_v max v(xdut.xcore.xfeedback.fs) from=1u to=2u
meas tran iref_v max v(iref) from=1u to=2u
meas tran stack_mid_v max v(xdut.xdac.mid) from=1u to=2u
meas tran level_v max v(xdut.xdac.ng) from=1u to=2u
meas tran string_centre_v max v(xdut.xsense.c) from=1u to=2u
let highest = max(max(max(max(rfin_v, rfout_v), max(vg2b_v, vtail_v)), max(max(vsink_v, vbb_v), max(follower_gate_v, follower_source_v))), max(iref_v, max(max(stack_mid_v, level_v), string_centre_v)))
let highest_node_mv = highest*1e3

* M1's drain has no pull-down, and its level is set by the leakage of the off devices around it
meas tran m1_drain_v max v(xdut.xcore.xgain.d1) from=1u to=2u
let m1_drain_mv = m1_drain_v*1e3

* supply current, IREF's 20 uA included
meas tran supply_a avg i(vdd) from=1.5u to=2u
let off_current_ua = -supply_a*1e6

echo "highest_node_mv = $&highest_node_mv"
echo "m1_drain_mv = $&m1_drain_mv"
echo "off_current_ua = $&off_current_ua"
.endc
.end
