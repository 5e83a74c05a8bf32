* output current limited to rise_current and fall_current, 1 mS below the limits
.subckt fcamp vdd vss inp inn out ibias pd
Rbias ibias vss 100k
Bout vss out I = min(max(1m * v(inp, inn), -{fall_current}), {rise_current})
.ends
