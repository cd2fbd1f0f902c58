* supply ramp and reference
vdd vdd 0 pwl(0 0 10n 0 210n {vdd})
iref vdd iref pwl(0 0 10n 0 210n 20u)

* calibration clock, 10 MHz through 50 ohm and a pad
vclk clk_src 0 pulse(0 {vdd} 300n 500p 500p 49.5n 100n)
rclk clk_src clk_pin 50
cclk clk_pin 0 200f

* reset and enable through the same source impedance
vrst rst_src 0 pwl(0 0 250n 0 251n {vdd})
rrst rst_src rst_pin 50
vena ena_src 0 pwl(0 0 400n 0 401n {vdd})
rena ena_src ena_pin 50
cena ena_pin 0 200f

* calibration logic through d_cosim, its model given by the deck
acal [comp ena rst_n clk] [cal_done comp_clk step az sense_en code4 code3 code2 code1 code0] cal_model
ain [comp_pin ena_pin rst_pin clk_pin] [comp ena rst_n clk] to_logic
.model to_logic adc_bridge in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=50p fall_delay=50p
aout [cal_done comp_clk step az sense_en code4 code3 code2 code1 code0]
+ [cal_done_pin comp_clk_pin step_pin az_pin sense_en_pin code4_pin code3_pin code2_pin code1_pin code0_pin] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p

* the IP
xdut vdd 0 rf_pin rfout iref ena_pin code0_pin code1_pin code2_pin code3_pin code4_pin
+ sense_en_pin az_pin step_pin comp_clk_pin comp_pin lna_analog
