* pd_lv is seen wake_delay late against half of vddl, or half of vdd with sense_vdd 1; awake, the
* output slews at rise_current or fall_current
.subckt fcamp_ls vdd vss vddl inp inn out ibias pd_lv
Rbias ibias vss 100k
Tlate pd_lv vss late vss z0=1k td={wake_delay}
Rlate late vss 1k
Bout vss out I = (1 - tanh(20 * (v(late, vss) - ({sense_vdd} * v(vdd, vss) + (1 - {sense_vdd}) * v(vddl, vss)) / 2))) / 2
+ * min(max(10m * v(inp, inn), -{fall_current}), {rise_current})
.ends
