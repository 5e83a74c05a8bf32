* as wake.spice, with a constant leak_current into out that moves the floating output before pd falls
.subckt fcamp vdd vss inp inn out ibias pd
Rbias ibias vss 100k
Tlate pd vss late vss z0=1k td={wake_delay}
Rlate late vss 1k
Bout vss out I = (1 - tanh(20 * (v(late, vss) - v(vdd, vss) / 2))) / 2
+ * min(max(10m * v(inp, inn), -{fall_current}), {rise_current})
Ileak vss out {leak_current}
.ends
