# the locked part of the characteristics tests: gain at two corners and over samples, supply
# current bounded from above, and a stretch sigma row
[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27

[[corner]]
name = "hot"
process = "ss"
vdd = 5.0
temp = 125

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 66
unit = "dB"
about = "open-loop gain"

[[spec]]
name = "gain_mc"
figure = "ac.gain_db"
min = 66
unit = "dB"
about = "open-loop gain, every sample"
samples = 2

[[spec]]
name = "supply"
figure = "supply.idd_ma"
max = 1.0
unit = "mA"
about = "supply current"

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 1.0
unit = "mV"
about = "input offset, sigma"
samples = 2
statistic = "sigma"
stretch = true
