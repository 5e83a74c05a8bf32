* awake with vddl above 1 V and pd_lv under half of vddl, drawing run_current from vdd and bias_on from
* ibias; with vddl below 1 V it draws ramp_current until vddl has first come up and loss_current after,
* and bias_off from ibias
.subckt fcamp_ls vdd vss vddl inp inn out ibias pd_lv
Bout out vss V = v(inp, vss)
Bpresent present vss V = (1 + tanh(50 * (v(vddl, vss) - 1))) / 2
Bawake awake vss V = v(present, vss) * (1 - tanh(50 * (v(pd_lv, vss) - v(vddl, vss) / 2))) / 2

* vddl seen since power-up
Cseen seen vss 1p
Rseen seen vss 1g
Bseen vss seen I = 10u * v(present, vss) * (1 - v(seen, vss))
Blatched latched vss V = (1 + tanh(50 * (v(seen, vss) - 0.5))) / 2

Bidd vdd vss I = v(awake, vss) * {run_current} + (1 - v(present, vss))
+ * ((1 - v(latched, vss)) * {ramp_current} + v(latched, vss) * {loss_current})
Bbias ibias vss I = (v(awake, vss) * {bias_on} + (1 - v(awake, vss)) * {bias_off}) * min(v(ibias, vss) / 0.1, 1)
.ends
