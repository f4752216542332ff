kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[spec]]
name   = "s21_top"
figure = "gain.s21_top_db"
min    = 12

[[spec]]
name   = "gain_span"
figure = "gain.span_db"
min    = 8

[[spec]]
name   = "gain_steps"
figure = "gain.min_step_db"
min    = 0.1

[[spec]]
name   = "wake_up"
figure = "wake.settle_ns"
max    = 500

[[spec]]
name    = "compression"
figure  = "model.ocp1db_dbm"
min     = 8
corners = ["ss_hot"]

[[spec]]
name    = "s11"
figure  = "gain.s11_worst_db"
max     = -8
stretch = true
