* open-loop gain of 0.5 V/V at every frequency
.subckt fcamp vdd vss inp inn out ibias pd
Rbias ibias vss 100k
Bout out vss V = 2.5 + 0.5 * v(inp, inn)
.ends
