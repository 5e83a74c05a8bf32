* 60 dB, but the output cannot rise above 3.9 V
.subckt fcamp vdd vss inp inn out ibias pd
Rbias ibias vss 100k
Bout out vss V = min(2.5 + 1000 * v(inp, inn), 3.9)
.ends
