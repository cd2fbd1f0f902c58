kind = "models"
kit = "sky130"

[[cell]]
name = "lna_core"
layout = "build/layout/lna_core.gds"
parasitics = "rc"

[[spec]]
name = "gain"
figure = "rf.gain_db"
min = 10
unit = "dB"

[[spec]]
name = "s11"
figure = "rf.s11_db"
max = -8
unit = "dB"

[[spec]]
name = "supply_step"
figure = "rf.supply_step_db"
max = 0.3
unit = "dB"
