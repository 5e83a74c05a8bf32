* two-pole amplifier of twopole.spice with a resistor of noise_resistance in series with inp
.subckt fcamp vdd vss inp inn out ibias pd
Rbias ibias vss 100k
Rnoise inp inx {noise_resistance}
G1 vss first inx inn 1m
R1 first vss 5meg
C1 first vss {1 / (2 * 3.14159265358979 * 2k * 5meg)}
G2 vss second first vss 1m
R2 second vss 1k
C2 second vss {1 / (2 * 3.14159265358979 * 20meg * 1k)}
Bout out vss V = 2.5 + v(second, vss)
.ends
