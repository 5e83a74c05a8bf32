* the gain is 3162.28 / (1 + exp((0.6 - v) / 0.05) + exp((v - 4.3) / 0.08)), as in swing_curve.spice
.subckt fcamp vdd vss inp inn out ibias pd
Rbias ibias vss 100k
Bout vss out I = v(inp, inn) - (v(out, vss) - 2.5
+ - 0.05 * exp(min((0.6 - v(out, vss)) / 0.05, 40))
+ + 0.08 * exp(min((v(out, vss) - 4.3) / 0.08, 40))) / 3162.2776601684
.ends
