kind = "analog"
kit = "sky130"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 66
