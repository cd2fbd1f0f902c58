almada_lna gain at the code that the typical corner settles to
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/lna_analog.spice
.param code=10
.include $ROOT/benches/held.spice

* 50 ohm source through the board DC block
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_board 50
cblock rf_board rfin 15p

* mixer input behind its DC block
cmixdc rfout mix 5p
rmix mix 0 1k
cmix mix 0 70f

.control
ac lin 1 2.44g 2.44g
let gain_db = db(v(mix)/v(rfin))
echo "gain_db = $&gain_db"
.endc
.end
