almada_lna start-up, calibration and tone gain
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/lna_analog.spice

.include $ROOT/benches/calibration.spice
.model cal_model d_cosim simulation="$ROOT/build/lna_cal_cosim.so"

* tone, -40 dBm available from 50 ohm through the board DC block
.param t_tone=2.06u t_stop=2.16u
vrf rf_src 0 sin(0 6.325m 2.44g {t_tone} 0 0)
rrf rf_src rf_board 50
cblock rf_board rfin 15p

* kick into the input at the start of the quiet window, to show that ringing decays
.param t_quiet=2.0u
ikick rfin 0 pulse(0 50u {t_quiet} 10p 10p 20p 1)

* mixer input behind its DC block
cmixdc rfout mix 5p
rmix mix 0 1k
cmix mix 0 70f

* forces a time point every 10 ps in the quiet and tone windows only
vstep tick 0 pulse(0 1m {t_quiet} 5p 5p 0 10p)
rtick tick 0 1meg

* the default tolerance reads the tone gain about 0.4 dB low against .ac
.options reltol=1e-4

.control
save v(rfin) v(rfout) v(mix) i(vdd) v(vdd) v(ena_pin) v(cal_done_pin) v(code0_pin) v(code1_pin) v(code2_pin) v(code3_pin) v(code4_pin) v(step_pin)
tran 200p 2.16u 0 2n

* calibration time and held code
meas tran t_ena when v(ena_pin)=0.9 rise=1
meas tran t_done when v(cal_done_pin)=0.9 rise=1
let cal_ns = (t_done - t_ena)*1e9
meas tran supply find v(vdd) at=2.15u
meas tran bit0 find v(code0_pin) at=2.15u
meas tran bit1 find v(code1_pin) at=2.15u
meas tran bit2 find v(code2_pin) at=2.15u
meas tran bit3 find v(code3_pin) at=2.15u
meas tran bit4 find v(code4_pin) at=2.15u
let code = (16*bit4 + 8*bit3 + 4*bit2 + 2*bit1 + bit0)/supply
let code_now = (16*v(code4_pin) + 8*v(code3_pin) + 4*v(code2_pin) + 2*v(code1_pin) + v(code0_pin))/supply
meas tran trial_1 find code_now when v(step_pin)=0.9 rise=1
meas tran trial_2 find code_now when v(step_pin)=0.9 rise=2
meas tran trial_3 find code_now when v(step_pin)=0.9 rise=3
meas tran trial_4 find code_now when v(step_pin)=0.9 rise=4
meas tran trial_5 find code_now when v(step_pin)=0.9 rise=5

* power with the code held, and the peak while calibrating
let p_mw = -v(vdd)*i(vdd)*1e3
meas tran power_mw avg p_mw from=1.95u to=2.0u
meas tran cal_peak_mw max p_mw from=t_ena to=t_done

* ringing left after the kick, RFOUT peak-to-peak
meas tran quiet_pp pp v(rfout) from=2.03u to=2.06u
let quiet_mv = quiet_pp*1e3

* tone amplitudes at the pin and at the mixer over 100 whole periods
meas tran mix_dc avg v(mix) from=2.119016u to=2.16u
meas tran pin_dc avg v(rfin) from=2.119016u to=2.16u
let omega = 2*pi*2.44e9
let mix_c = (v(mix) - mix_dc)*cos(omega*time)
let mix_s = (v(mix) - mix_dc)*sin(omega*time)
let pin_c = (v(rfin) - pin_dc)*cos(omega*time)
let pin_s = (v(rfin) - pin_dc)*sin(omega*time)
meas tran mix_ci integ mix_c from=2.119016u to=2.16u
meas tran mix_si integ mix_s from=2.119016u to=2.16u
meas tran pin_ci integ pin_c from=2.119016u to=2.16u
meas tran pin_si integ pin_s from=2.119016u to=2.16u
let gain_db = 10*log10((mix_ci^2 + mix_si^2)/(pin_ci^2 + pin_si^2))

echo "cal_ns = $&cal_ns"
echo "trial_1 = $&trial_1"
echo "trial_2 = $&trial_2"
echo "trial_3 = $&trial_3"
echo "trial_4 = $&trial_4"
echo "trial_5 = $&trial_5"
echo "code = $&code"
echo "gain_db = $&gain_db"
echo "power_mw = $&power_mw"
echo "cal_peak_mw = $&cal_peak_mw"
echo "quiet_mv = $&quiet_mv"
.endc
.end
