# limits of the crossing tests (tests/crossings.test), written for them
[[corner]]
name = "hot"
process = "ss"
vdd = 5.0
temp = 125
params = {cload = 10e-12}

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 66
unit = "dB"

[[spec]]
name = "swing_high"
figure = "swing.vout_max"
min = 4.5
unit = "V"

[[spec]]
name = "supply_current"
figure = "supply.idd_ma"
max = 1.0
unit = "mA"

[[spec]]
name = "gain_mc"
figure = "ac.gain_db"
min = 66
samples = 30

[[spec]]
name = "gain_swing_high"
figure = "swing.gain_hi_db"
min = 66
unit = "dB"
stretch = true
