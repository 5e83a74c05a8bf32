* 100000 V/V with offset_mv at the input
.subckt fcamp vdd vss inp inn out ibias pd
Rbias ibias vss 100k
Bout out vss V = 2.5 + 1e5 * (v(inp, inn) + {offset_mv} * 1e-3)
.ends
