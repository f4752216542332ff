kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.62
temp    = 85

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.98
temp    = -40

[[spec]]
name    = "compression"
figure  = "model.ocp1db_dbm"
min     = 8
corners = ["ss_hot"]

[[spec]]
name   = "model_s21"
figure = "model.s21_error_db"
max    = 1.0

[[spec]]
name   = "p1db_transistors"
figure = "power.p1db_dbm"
min    = 8

[[spec]]
name   = "model_p1db_error"
figure = "model.p1db_error_db"
max    = 0.5
