* as wake.spice, with a 0.2 V input offset from glitch_start to glitch_end after pd falls
.subckt fcamp vdd vss inp inn out ibias pd
Rbias ibias vss 100k
Tlate pd vss late vss z0=1k td={wake_delay}
Rlate late vss 1k
Tstart pd vss start vss z0=1k td={glitch_start}
Rstart start vss 1k
Tend pd vss end vss z0=1k td={glitch_end}
Rend end vss 1k
Bout vss out I = (1 - tanh(20 * (v(late, vss) - v(vdd, vss) / 2))) / 2
+ * min(max(10m * (v(inp, inn) + 0.05 * (1 - tanh(20 * (v(start, vss) - v(vdd, vss) / 2)))
+ * (1 + tanh(20 * (v(end, vss) - v(vdd, vss) / 2)))), -{fall_current}), {rise_current})
.ends
