# the configuration of the mismatch tests: gbw with two rows for each sample, the tighter first,
# and a 3sigma row, pm with two rows for each sample, the looser first, supply bounded from above,
# and the high end of the swing, whose limit follows vdd
[[corner]]
name = "hot"
process = "ss"
vdd = 5.0
temp = 125

[[spec]]
name = "gbw"
figure = "ac.gbw_mhz"
min = 10
unit = "MHz"

[[spec]]
name = "gbw_mc"
figure = "ac.gbw_mhz"
min = 10
unit = "MHz"
samples = 3

[[spec]]
name = "cross_gbw_mc"
figure = "ac.gbw_mhz"
min = 9
unit = "MHz"
samples = 3
corners = ["hot"]

[[spec]]
name = "cross_gbw_3sigma"
figure = "ac.gbw_mhz"
min = 11
unit = "MHz"
samples = 3
statistic = "3sigma"

[[spec]]
name = "cross_pm_mc"
figure = "ac.pm_deg"
min = 55
unit = "degree"
samples = 3

[[spec]]
name = "pm_mc"
figure = "ac.pm_deg"
min = 60
unit = "degree"
samples = 3

[[spec]]
name = "supply_current_mc"
figure = "supply.supply_current_ma"
max = 1.0
unit = "mA"
samples = 3

[[spec]]
name = "supply_current_3sigma"
figure = "supply.supply_current_ma"
max = 1.1
unit = "mA"
samples = 3
statistic = "3sigma"

[[spec]]
name = "swing_high_mc"
figure = "swing.vout_high_v"
min = 4.5
unit = "V"
samples = 3
