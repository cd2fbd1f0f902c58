26 ohm shunt resistor before a noiseless amplifier
.temp 16.85
VSRC src 0 dc 0 ac 1
RSOURCE src in 50 noisy=0
RSHUNT in 0 26
EAMP out 0 in 0 10
RLOAD out 0 1k noisy=0
.noise v(out) VSRC dec 10 1e9 1e10
.control
run
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
