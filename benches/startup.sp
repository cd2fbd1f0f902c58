almada_lna start-up, calibration and tone gain
.include $ROOT/spice/lna_analog.spice
.include $ROOT/benches/board.spice

.include $ROOT/benches/calibration.spice
.model cal_model d_cosim simulation="$ROOT/build/lna_cal_cosim.so"

* tone, -40 dBm available from 50 ohm through the board DC block
.param t_tone=2.06u t_stop=2.16u
vrf rf_src 0 sin(0 6.325m 2.44g {t_tone} 0 0)
xinput rf_src rfin board_input

* kick into the input at the start of the quiet window, 39 fC, large enough that a ringing
* that does not decay reads well above the quiet row, with the pin's excursion printed beside it
.param t_quiet=2.0u
ikick rfin 0 pulse(0 1.3m {t_quiet} 10p 10p 20p 1)

xload rfout mix mixer_load

* 10 ps tick from the start of the quiet window. ngspice does not place a point on each of its
* edges, so steps of 2 ns remain in the quiet window, but the kick reads 0.2 mV differently without it.
vstep tick 0 pulse(0 1m {t_quiet} 5p 5p 0 10p)
rtick tick 0 1meg

* the default tolerance reads the tone gain about 0.4 dB low against .ac
.options reltol=1e-4

* KLU solves the circuit matrix faster than the default solver, with the same figures to rounding
.options klu

.control
save v(rfin) v(rfout) v(mix) i(vdd) v(vdd) v(ena_pin) v(cal_done_pin) v(code0_pin) v(code1_pin) v(code2_pin) v(code3_pin) v(code4_pin) v(step_pin)
tran 200p 2.16u 0 2n

* calibration time and held code
meas tran t_ena_s when v(ena_pin)=0.9 rise=1
meas tran t_done_s when v(cal_done_pin)=0.9 rise=1
let cal_ns = (t_done_s - t_ena_s)*1e9
meas tran supply_v find v(vdd) at=2.15u
let code_now = (16*v(code4_pin) + 8*v(code3_pin) + 4*v(code2_pin) + 2*v(code1_pin) + v(code0_pin))/supply_v
meas tran code find code_now at=2.15u
meas tran trial_1 find code_now when v(step_pin)=0.9 rise=1
meas tran trial_2 find code_now when v(step_pin)=0.9 rise=2
meas tran trial_3 find code_now when v(step_pin)=0.9 rise=3
meas tran trial_4 find code_now when v(step_pin)=0.9 rise=4
meas tran trial_5 find code_now when v(step_pin)=0.9 rise=5

* power with the code held, and the peak while calibrating
let p_mw = -v(vdd)*i(vdd)*1e3
meas tran power_mw avg p_mw from=1.95u to=2.0u
meas tran cal_peak_mw max p_mw from=t_ena_s to=t_done_s

* first response to the kick, RFOUT peak-to-peak in its first 2 ns
meas tran kick_pp_v pp v(rfout) from=2.0u to=2.002u
let kick_mv = kick_pp_v*1e3
meas tran kick_pin_v pp v(rfin) from=2.0u to=2.002u
let kick_pin_mv = kick_pin_v*1e3

* ringing left 30 to 60 ns after the kick, with the straight-line drift of the held bias removed
meas tran early_mean_v avg v(rfout) from=2.03u to=2.045u
meas tran late_mean_v avg v(rfout) from=2.045u to=2.06u
let drift = early_mean_v + (late_mean_v - early_mean_v)*(time - 2.0375u)/15n
let settled = v(rfout) - drift
meas tran quiet_pp_v pp settled from=2.03u to=2.06u
let quiet_mv = quiet_pp_v*1e3

* tone amplitudes at the pin and at the mixer over 100 whole periods
meas tran mix_dc_v avg v(mix) from=2.119016u to=2.16u
meas tran pin_dc_v avg v(rfin) from=2.119016u to=2.16u
let omega = 2*pi*2.44e9
let mix_c = (v(mix) - mix_dc_v)*cos(omega*time)
let mix_s = (v(mix) - mix_dc_v)*sin(omega*time)
let pin_c = (v(rfin) - pin_dc_v)*cos(omega*time)
let pin_s = (v(rfin) - pin_dc_v)*sin(omega*time)
meas tran mix_ci_vs integ mix_c from=2.119016u to=2.16u
meas tran mix_si_vs integ mix_s from=2.119016u to=2.16u
meas tran pin_ci_vs integ pin_c from=2.119016u to=2.16u
meas tran pin_si_vs integ pin_s from=2.119016u to=2.16u
let gain_db = 10*log10((mix_ci_vs^2 + mix_si_vs^2)/(pin_ci_vs^2 + pin_si_vs^2))

echo "cal_ns = $&cal_ns"
echo "gain_db = $&gain_db"
echo "power_mw = $&power_mw"
echo "cal_peak_mw = $&cal_peak_mw"
echo "kick_mv = $&kick_mv"
echo "kick_pin_mv = $&kick_pin_mv"
echo "quiet_mv = $&quiet_mv"

* CPU time of the analysis, for the CI log
rusage time
.endc
.end
