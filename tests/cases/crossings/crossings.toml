[[corner]]
name    = "ff_lowv_hot"
process = "ff"
vdd     = 1.62
temp    = 85
res     = "low"
cap     = "low"

[[corner]]
name    = "ss_lowrc_hot"
process = "ss"
vdd     = 1.62
temp    = 85
res     = "low"
cap     = "low"

[[corner]]
name    = "tt_cold"
process = "tt"
vdd     = 1.8
temp    = -40
params  = {vddio = 3.3}
