include = "limits.toml"

[[corner]]
name    = "ss_lowrc_hot"
process = "ss"
vdd     = 1.62
temp    = 85
res     = "low"
cap     = "high"
