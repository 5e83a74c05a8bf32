* output current limited to rise_current and fall_current, 1 mS below the limits, only with vddl above
* 1 V and pd_lv under half of vddl
.subckt fcamp_ls vdd vss vddl inp inn out ibias pd_lv
Rbias ibias vss 100k
Benable enable vss V = (1 + tanh(50 * (v(vddl, vss) - 1))) / 2
+ * (1 - tanh(50 * (v(pd_lv, vss) - v(vddl, vss) / 2))) / 2
Bout vss out I = v(enable, vss) * min(max(1m * v(inp, inn), -{fall_current}), {rise_current})
Rout out vss 1g
.ends
