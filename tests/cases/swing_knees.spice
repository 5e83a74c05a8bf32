* swing_curve.spice with its shape from .params: peak (V/V), a lower knee at knee_low
* and an upper knee at vdd - headroom, each falling over its width,
* so the gain is peak / (1 + exp((knee_low - v) / width_low) + exp((v - vdd + headroom) / width_high))
.subckt fcamp vdd vss inp inn out ibias pd
Rbias ibias vss 100k
Bout vss out I = v(inp, inn) - (v(out, vss) - 2.5
+ - {width_low} * exp(min(({knee_low} - v(out, vss)) / {width_low}, 40))
+ + {width_high} * exp(min((v(out, vss) - {vdd} + {headroom}) / {width_high}, 40))) / {peak}
.ends
