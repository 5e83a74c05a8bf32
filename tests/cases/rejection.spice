* two-pole amplifier of twopole.spice with input_gm, and flat common-mode and supply gains common_gain and supply_gain
.subckt fcamp vdd vss inp inn out ibias pd
Rbias ibias vss 100k
G1 vss first inp inn {input_gm}
R1 first vss 5meg
C1 first vss {1 / (2 * 3.14159265358979 * 2k * 5meg)}
G2 vss second first vss 1m
R2 second vss 1k
C2 second vss {1 / (2 * 3.14159265358979 * 20meg * 1k)}
Bout out vss V = 2.5 + v(second, vss) + {common_gain} * ((v(inp, vss) + v(inn, vss)) / 2 - 2.5) + {supply_gain} * (v(vdd, vss) - 5)
.ends
