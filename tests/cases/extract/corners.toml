# corners only, with comments and keys that the reader passes over
kind = "analog"

[[corner]]
name = "tt"          # typical
process = "tt"
vdd = 5.0
temp = 27
params = {cload = 10e-12, ibias = 10e-6, vcm = 2.5}

[[corner]]
name = "ff_cold"
process = "ff"
temp = -40.0
res = "low"

[[spec]]
name = "gain"
min = 66
