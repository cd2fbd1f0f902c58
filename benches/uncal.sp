almada_lna gain at the code that the typical corner settles to
.include $ROOT/spice/lna_analog.spice
.include $ROOT/benches/board.spice
.param code=15
.include $ROOT/benches/held.spice

vrf rf_src 0 dc 0 ac 1
xinput rf_src rfin board_input
xload rfout mix mixer_load

.options klu

.control
ac lin 1 2.44g 2.44g
let gain_db = db(v(mix)/v(rfin))
echo "gain_db = $&gain_db"
.endc
.end
