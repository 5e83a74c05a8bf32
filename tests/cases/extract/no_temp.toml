kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 5.0
res = "high"
cap = "high"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 66
