* one-pole amplifier: gain a0 with its pole at f1 (both .params), ideal output
.subckt fcamp vdd vss inp inn out ibias pd
Rbias ibias vss 100k
G1 vss first inp inn 1m
R1 first vss {a0 / 1m}
C1 first vss {1m / (2 * 3.14159265358979 * f1 * a0)}
Bout out vss V = 2.5 + v(first, vss)
.ends
