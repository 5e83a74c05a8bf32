* flat 50 V/V (34 dB)
.subckt fcamp vdd vss inp inn out ibias pd
Rbias ibias vss 100k
Bout out vss V = 2.5 + 50 * v(inp, inn)
.ends
