kind = "models"
kit = "sky130"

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
name = "code"
figure = "startup.code"
min = 1
max = 30
samples = 2

[[spec]]
name = "gain_typ"
figure = "startup.gain_db"
stretch = true
corners = ["tt"]
unit = "dB"

[[spec]]
name = "model_agree"
figure = "model.gain_err_db"
max = 0.5
unit = "dB"
