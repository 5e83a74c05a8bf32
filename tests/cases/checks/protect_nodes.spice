* fixed inner nodes and a 60 dB output stage, for the protect deck
.subckt fcamp vdd vss inp inn out ibias pd
Rbias ibias vss 100k
Bout out vss V = 2.5 + 1000 * v(inp, inn)
Vmr mr vss 2.0
Vsr sr vss 0.2
Vcr cr vss 4.1
Vfr fr vss 4.75
Vol ol vss 0.93
Vmg mg vss 0.9
.ends
