include = "tests/cases/characteristics/limits.toml"

# the own rows of the characteristics tests, ahead of the include so that the table must reorder
# them: gain swept over vdd, and a 3sigma row of each sense
[[spec]]
name = "cross_gain_out"
figure = "swing.gain_out_db"
min = 66
unit = "dB"
about = "gain at the output ends"

[[spec]]
name = "gbw_3sigma"
figure = "ac.gbw_mhz"
min = 11
unit = "MHz"
about = "GB less three sigma"
samples = 2
statistic = "3sigma"

[[spec]]
name = "supply_3sigma"
figure = "supply.idd_ma"
max = 1.0
unit = "mA"
about = "supply current plus three sigma"
samples = 2
statistic = "3sigma"
