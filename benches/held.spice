* supply, reference and a held code on static digital pins
vdd vdd 0 {vdd}
iref vdd iref 20u
vena ena_pin 0 {vdd}
vcode0 code0_pin 0 {vdd*(code%2)}
vcode1 code1_pin 0 {vdd*(floor(code/2)%2)}
vcode2 code2_pin 0 {vdd*(floor(code/4)%2)}
vcode3 code3_pin 0 {vdd*(floor(code/8)%2)}
vcode4 code4_pin 0 {vdd*(floor(code/16)%2)}
vsense sense_en_pin 0 0
vaz az_pin 0 0
vstep step_pin 0 0
vlatch comp_clk_pin 0 0

* the IP
xdut vdd 0 rf_pin rfout iref ena_pin code0_pin code1_pin code2_pin code3_pin code4_pin
+ sense_en_pin az_pin step_pin comp_clk_pin comp_pin lna_analog
