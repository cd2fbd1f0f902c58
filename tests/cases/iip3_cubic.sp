two tones into a matched cubic amplifier, vout = 10 vin - vin^3
V1 src mid dc 0 sin(0 0.1 2.44e9)
V2 mid 0 dc 0 sin(0 0.1 2.46e9)
RSOURCE src in 50
RIN in 0 50
* v(in)^3 would be evaluated as abs(v(in))^3, so the cube is written as a product
BAMP out 0 v = 10*v(in) - v(in)*v(in)*v(in)
RLOAD out 0 1k
.tran 1p 60n 0 1p
.control
run
linearize v(out) v(in)
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(out) v(in)
.endc
.end
