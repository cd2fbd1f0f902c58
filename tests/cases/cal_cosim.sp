Calibration logic lna_cal in d_cosim with a comparator stand-in

* calibration logic, built by make cosim
.model lna_cal_model d_cosim simulation="$ROOT/build/lna_cal_cosim.so"
acal [comp ena rst_n clk] [cal_done comp_clk step az sense_en code4 code3 code2 code1 code0] lna_cal_model

* stimulus
* ENA runs the search for targets 11, 25, 0 and 31, then once more with ENA low
* for 60 ns in the third bit. In the next two runs the clock stops, with COMP_CLK
* high and after CAL_DONE, before ENA falls. The last run ends with RST_N low
* while the clock is stopped. The runs from 0.305 us and 7.005 us start just
* after a rising clock edge and so have the longest delay to CAL_DONE.
VCLK clk_free_a 0 PULSE(0 1.8 0 100p 100p 49.9n 100n)
VCLKRUN clk_run_a 0 PWL(0 1.8 12.86u 1.8 12.8601u 0 13.27u 0 13.2701u 1.8
+ 15.16u 1.8 15.1601u 0 15.57u 0 15.5701u 1.8 17.36u 1.8 17.3601u 0)
VRST rst_n_a 0 PWL(0 0 120n 0 120.1n 1.8 17.5u 1.8 17.5001u 0)
VENA ena_a 0 PWL(0 0 305n 0 305.1n 1.8 2.2u 1.8 2.2001u 0
+ 2.51u 0 2.5101u 1.8 4.4u 1.8 4.4001u 0
+ 4.795u 0 4.7951u 1.8 6.6u 1.8 6.6001u 0
+ 7.005u 0 7.0051u 1.8 8.8u 1.8 8.8001u 0
+ 9.13u 0 9.1301u 1.8 10.03u 1.8 10.0301u 0 10.09u 0 10.0901u 1.8 11.9u 1.8 11.9001u 0
+ 12.005u 0 12.0051u 1.8 13.1u 1.8 13.1001u 0
+ 13.45u 0 13.4501u 1.8 15.4u 1.8 15.4001u 0
+ 15.705u 0 15.7051u 1.8)

* comparator threshold in code steps, half a step above the target
VTHRESHOLD threshold 0 PWL(0 11.5 2.35u 11.5 2.36u 25.5 4.55u 25.5 4.56u 0.5
+ 6.75u 0.5 6.76u 31.5 8.95u 31.5 8.96u 11.5)

ainputs [clk_free_a clk_run_a rst_n_a ena_a] [clk_free clk_run rst_n ena] input_bridge
.model input_bridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p

aclock [clk_free clk_run] clk clock_gate
.model clock_gate d_and rise_delay=100p fall_delay=100p

aoutputs [clk code4 code3 code2 code1 code0 sense_en az step comp_clk cal_done]
+ [clk_a code4_a code3_a code2_a code1_a code0_a sense_en_a az_a step_a comp_clk_a cal_done_a]
+ output_bridge
.model output_bridge dac_bridge out_low=0 out_high=1.8 t_rise=100p t_fall=100p

* comparator stand-in, high when the applied code is above the target
BCODE code_value 0 V=(16*V(code4_a)+8*V(code3_a)+4*V(code2_a)+2*V(code1_a)+V(code0_a))/1.8
acomparator [%vd(code_value threshold)] [comp] comparator
.model comparator adc_bridge in_low=0 in_high=0 rise_delay=100p fall_delay=100p

.control
tran 1n 17.6u

* final code, delay from ENA to CAL_DONE and trial codes for each target
meas tran code_t11 find v(code_value) at=2.15u
meas tran cal_t11 trig v(ena_a) val=0.9 rise=1 td=0.2u targ v(cal_done_a) val=0.9 rise=1 td=0.2u
meas tran seq_t11_1 find v(code_value) when v(step_a)=0.9 rise=1 td=0.2u
meas tran seq_t11_2 find v(code_value) when v(step_a)=0.9 rise=2 td=0.2u
meas tran seq_t11_3 find v(code_value) when v(step_a)=0.9 rise=3 td=0.2u
meas tran seq_t11_4 find v(code_value) when v(step_a)=0.9 rise=4 td=0.2u
meas tran seq_t11_5 find v(code_value) when v(step_a)=0.9 rise=5 td=0.2u
meas tran code_t25 find v(code_value) at=4.35u
meas tran cal_t25 trig v(ena_a) val=0.9 rise=1 td=2.4u targ v(cal_done_a) val=0.9 rise=1 td=2.4u
meas tran seq_t25_1 find v(code_value) when v(step_a)=0.9 rise=1 td=2.4u
meas tran seq_t25_2 find v(code_value) when v(step_a)=0.9 rise=2 td=2.4u
meas tran seq_t25_3 find v(code_value) when v(step_a)=0.9 rise=3 td=2.4u
meas tran seq_t25_4 find v(code_value) when v(step_a)=0.9 rise=4 td=2.4u
meas tran seq_t25_5 find v(code_value) when v(step_a)=0.9 rise=5 td=2.4u
meas tran code_t0 find v(code_value) at=6.55u
meas tran cal_t0 trig v(ena_a) val=0.9 rise=1 td=4.7u targ v(cal_done_a) val=0.9 rise=1 td=4.7u
meas tran seq_t0_1 find v(code_value) when v(step_a)=0.9 rise=1 td=4.7u
meas tran seq_t0_2 find v(code_value) when v(step_a)=0.9 rise=2 td=4.7u
meas tran seq_t0_3 find v(code_value) when v(step_a)=0.9 rise=3 td=4.7u
meas tran seq_t0_4 find v(code_value) when v(step_a)=0.9 rise=4 td=4.7u
meas tran seq_t0_5 find v(code_value) when v(step_a)=0.9 rise=5 td=4.7u
meas tran code_t31 find v(code_value) at=8.75u
meas tran cal_t31 trig v(ena_a) val=0.9 rise=1 td=6.9u targ v(cal_done_a) val=0.9 rise=1 td=6.9u
meas tran seq_t31_1 find v(code_value) when v(step_a)=0.9 rise=1 td=6.9u
meas tran seq_t31_2 find v(code_value) when v(step_a)=0.9 rise=2 td=6.9u
meas tran seq_t31_3 find v(code_value) when v(step_a)=0.9 rise=3 td=6.9u
meas tran seq_t31_4 find v(code_value) when v(step_a)=0.9 rise=4 td=6.9u
meas tran seq_t31_5 find v(code_value) when v(step_a)=0.9 rise=5 td=6.9u
let cal_ns_t11 = cal_t11 * 1e9
let cal_ns_t25 = cal_t25 * 1e9
let cal_ns_t0 = cal_t0 * 1e9
let cal_ns_t31 = cal_t31 * 1e9
echo "code_t11 = $&code_t11"
echo "cal_ns_t11 = $&cal_ns_t11"
echo "seq_t11_1 = $&seq_t11_1"
echo "seq_t11_2 = $&seq_t11_2"
echo "seq_t11_3 = $&seq_t11_3"
echo "seq_t11_4 = $&seq_t11_4"
echo "seq_t11_5 = $&seq_t11_5"
echo "code_t25 = $&code_t25"
echo "cal_ns_t25 = $&cal_ns_t25"
echo "seq_t25_1 = $&seq_t25_1"
echo "seq_t25_2 = $&seq_t25_2"
echo "seq_t25_3 = $&seq_t25_3"
echo "seq_t25_4 = $&seq_t25_4"
echo "seq_t25_5 = $&seq_t25_5"
echo "code_t0 = $&code_t0"
echo "cal_ns_t0 = $&cal_ns_t0"
echo "seq_t0_1 = $&seq_t0_1"
echo "seq_t0_2 = $&seq_t0_2"
echo "seq_t0_3 = $&seq_t0_3"
echo "seq_t0_4 = $&seq_t0_4"
echo "seq_t0_5 = $&seq_t0_5"
echo "code_t31 = $&code_t31"
echo "cal_ns_t31 = $&cal_ns_t31"
echo "seq_t31_1 = $&seq_t31_1"
echo "seq_t31_2 = $&seq_t31_2"
echo "seq_t31_3 = $&seq_t31_3"
echo "seq_t31_4 = $&seq_t31_4"
echo "seq_t31_5 = $&seq_t31_5"

* phases of the first run
meas tran sense_az trig v(sense_en_a) val=0.9 rise=1 td=0.2u targ v(az_a) val=0.9 rise=1 td=0.2u
meas tran settle trig v(sense_en_a) val=0.9 rise=1 td=0.2u targ v(az_a) val=0.9 fall=1 td=0.2u
meas tran settle_code find v(code_value) when v(az_a)=0.9 fall=1 td=0.2u
meas tran az_step trig v(az_a) val=0.9 fall=1 td=0.2u targ v(step_a) val=0.9 rise=1 td=0.2u
meas tran step_comp_clk trig v(step_a) val=0.9 rise=1 td=0.2u targ v(comp_clk_a) val=0.9 rise=1 td=0.2u
meas tran comp_clk_width trig v(comp_clk_a) val=0.9 rise=1 td=0.2u targ v(comp_clk_a) val=0.9 fall=1 td=0.2u
meas tran step_width trig v(step_a) val=0.9 rise=1 td=0.2u targ v(step_a) val=0.9 fall=1 td=0.2u
meas tran step_az trig v(step_a) val=0.9 fall=1 td=0.2u targ v(az_a) val=0.9 rise=2 td=0.2u
meas tran bit_period trig v(step_a) val=0.9 rise=1 td=0.2u targ v(step_a) val=0.9 rise=2 td=0.2u
meas tran done_sense trig v(cal_done_a) val=0.9 rise=1 td=0.2u targ v(sense_en_a) val=0.9 fall=1 td=0.2u
let hold_sum = v(az_a) + v(step_a) + v(comp_clk_a) + v(sense_en_a)
meas tran hold_activity max hold_sum from=1.85u to=2.15u
meas tran hold_code_swing pp v(code_value) from=1.85u to=2.15u
meas tran hold_cal_done min v(cal_done_a) from=1.85u to=2.15u
let sense_to_az_ns = sense_az * 1e9
let settle_ns = settle * 1e9
let az_to_step_ns = az_step * 1e9
let step_to_comp_clk_ns = step_comp_clk * 1e9
let comp_clk_ns = comp_clk_width * 1e9
let step_ns = step_width * 1e9
let step_fall_to_az_ns = step_az * 1e9
let bit_ns = bit_period * 1e9
let done_to_sense_fall_ns = done_sense * 1e9
echo "sense_to_az_ns = $&sense_to_az_ns"
echo "settle_ns = $&settle_ns"
echo "settle_code = $&settle_code"
echo "az_to_step_ns = $&az_to_step_ns"
echo "step_to_comp_clk_ns = $&step_to_comp_clk_ns"
echo "comp_clk_ns = $&comp_clk_ns"
echo "step_ns = $&step_ns"
echo "step_fall_to_az_ns = $&step_fall_to_az_ns"
echo "bit_ns = $&bit_ns"
echo "done_to_sense_fall_ns = $&done_to_sense_fall_ns"
echo "hold_activity = $&hold_activity"
echo "hold_code_swing = $&hold_code_swing"
echo "hold_cal_done = $&hold_cal_done"

* ENA low for 60 ns in the third bit, then a full search again
meas tran glitch_code_before find v(code_value) at=10.02u
meas tran glitch_code_low find v(code_value) at=10.06u
meas tran glitch_sense_en_low find v(sense_en_a) at=10.06u
meas tran glitch_cal trig v(ena_a) val=0.9 rise=1 td=10.07u targ v(cal_done_a) val=0.9 rise=1 td=9.0u
meas tran glitch_code find v(code_value) at=11.85u
meas tran glitch_seq_1 find v(code_value) when v(step_a)=0.9 rise=1 td=10.07u
meas tran glitch_seq_2 find v(code_value) when v(step_a)=0.9 rise=2 td=10.07u
meas tran glitch_seq_3 find v(code_value) when v(step_a)=0.9 rise=3 td=10.07u
meas tran glitch_seq_4 find v(code_value) when v(step_a)=0.9 rise=4 td=10.07u
meas tran glitch_seq_5 find v(code_value) when v(step_a)=0.9 rise=5 td=10.07u
let glitch_cal_ns = glitch_cal * 1e9
echo "glitch_code_before = $&glitch_code_before"
echo "glitch_code_low = $&glitch_code_low"
echo "glitch_sense_en_low = $&glitch_sense_en_low"
echo "glitch_cal_ns = $&glitch_cal_ns"
echo "glitch_code = $&glitch_code"
echo "glitch_seq_1 = $&glitch_seq_1"
echo "glitch_seq_2 = $&glitch_seq_2"
echo "glitch_seq_3 = $&glitch_seq_3"
echo "glitch_seq_4 = $&glitch_seq_4"
echo "glitch_seq_5 = $&glitch_seq_5"

* clock stopped with COMP_CLK high, then ENA low
meas tran stop_clk max v(clk_a) from=12.9u to=13.25u
meas tran stop_before_code find v(code_value) at=13.05u
meas tran stop_before_sense_en find v(sense_en_a) at=13.05u
meas tran stop_before_step find v(step_a) at=13.05u
meas tran stop_before_comp_clk find v(comp_clk_a) at=13.05u
meas tran stop_after_code find v(code_value) at=13.15u
meas tran stop_after_sense_en find v(sense_en_a) at=13.15u
meas tran stop_after_az find v(az_a) at=13.15u
meas tran stop_after_step find v(step_a) at=13.15u
meas tran stop_after_comp_clk find v(comp_clk_a) at=13.15u
meas tran stop_after_cal_done find v(cal_done_a) at=13.15u
echo "stop_clk = $&stop_clk"
echo "stop_before_code = $&stop_before_code"
echo "stop_before_sense_en = $&stop_before_sense_en"
echo "stop_before_step = $&stop_before_step"
echo "stop_before_comp_clk = $&stop_before_comp_clk"
echo "stop_after_code = $&stop_after_code"
echo "stop_after_sense_en = $&stop_after_sense_en"
echo "stop_after_az = $&stop_after_az"
echo "stop_after_step = $&stop_after_step"
echo "stop_after_comp_clk = $&stop_after_comp_clk"
echo "stop_after_cal_done = $&stop_after_cal_done"

* clock stopped after CAL_DONE, then ENA low, then RST_N low
meas tran done_clk max v(clk_a) from=15.2u to=15.55u
meas tran done_before_code find v(code_value) at=15.35u
meas tran done_before_cal_done find v(cal_done_a) at=15.35u
meas tran done_after_code find v(code_value) at=15.45u
meas tran done_after_cal_done find v(cal_done_a) at=15.45u
meas tran reset_clk max v(clk_a) from=17.4u to=17.6u
meas tran reset_before_code find v(code_value) at=17.45u
meas tran reset_before_cal_done find v(cal_done_a) at=17.45u
meas tran reset_after_code find v(code_value) at=17.55u
meas tran reset_after_cal_done find v(cal_done_a) at=17.55u
echo "done_clk = $&done_clk"
echo "done_before_code = $&done_before_code"
echo "done_before_cal_done = $&done_before_cal_done"
echo "done_after_code = $&done_after_code"
echo "done_after_cal_done = $&done_after_cal_done"
echo "reset_clk = $&reset_clk"
echo "reset_before_code = $&reset_before_code"
echo "reset_before_cal_done = $&reset_before_cal_done"
echo "reset_after_code = $&reset_after_code"
echo "reset_after_cal_done = $&reset_after_cal_done"
.endc
.end
