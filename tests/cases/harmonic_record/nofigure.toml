# Previous network's figures without the third harmonic
run = "a test run"

[figures]
s21_db       = 22.5
p1db_dbm     = 12.8
idd_ma       = 25.0
pae_peak_pct = 37.5
h2_dbc       = -12.0
