kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[spec]]
name   = "gain"
figure = "sp.s21_db"
min    = 12
unit   = "dB"

[[spec]]
name    = "iq"
figure  = "idle.iq_ma"
max     = 30
unit    = "mA"
corners = ["tt"]
reason  = "typical corner only"

[[spec]]
name   = "model_error"
figure = "model.error_db"
max    = 1
