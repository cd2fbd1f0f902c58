two unequal tones into two matched cubic amplifiers, vout = 10 vin - vin^3
* f1 at twice the EMF of f2
V1A srca mida dc 0 sin(0 0.2 2.44e9)
V2A mida 0 dc 0 sin(0 0.1 2.46e9)
RSOURCEA srca ina 50
RINA ina 0 50
BAMPA outa 0 v = 10*v(ina) - v(ina)*v(ina)*v(ina)
RLOADA outa 0 1k
* f2 at twice the EMF of f1
V1B srcb midb dc 0 sin(0 0.1 2.44e9)
V2B midb 0 dc 0 sin(0 0.2 2.46e9)
RSOURCEB srcb inb 50
RINB inb 0 50
BAMPB outb 0 v = 10*v(inb) - v(inb)*v(inb)*v(inb)
RLOADB outb 0 1k
.tran 1p 60n 0 1p
.control
run
linearize v(outa) v(ina) v(outb) v(inb)
set wr_singlescale
set wr_vecnames
wrdata tran_f1_high.txt v(outa) v(ina)
wrdata tran_f2_high.txt v(outb) v(inb)
.endc
.end
