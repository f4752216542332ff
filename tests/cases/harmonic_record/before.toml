# Previous network's figures for the harmonic record's tests
run = "a test run"

[figures]
s21_db       = 22.5
p1db_dbm     = 12.8
idd_ma       = 25.0
pae_peak_pct = 37.5
h2_dbc       = -12.0
h3_dbc       = -30.0
