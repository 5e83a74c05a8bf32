* idd_*, iddl_* and bias_* drawn from vdd, vddl and ibias: on with pd_lv low, pd with pd_lv above half
* of vddl, nolv with vddl below release
.subckt fcamp_ls vdd vss vddl inp inn out ibias pd_lv
Bout out vss V = v(inp, vss)
Bnolv nolv vss V = v(vddl, vss) < {release} ? 1 : 0
Bpd pd vss V = v(pd_lv, vss) > v(vddl, vss) / 2 ? 1 : 0
Bidd vdd vss I = v(nolv, vss) > 0.5 ? {idd_nolv} : v(pd, vss) > 0.5 ? {idd_pd} : {idd_on}
Biddl vddl vss I = v(nolv, vss) > 0.5 ? {iddl_nolv} : v(pd, vss) > 0.5 ? {iddl_pd} : {iddl_on}
Bbias ibias vss I = (v(nolv, vss) > 0.5 ? {bias_nolv} : v(pd, vss) > 0.5 ? {bias_pd} : {bias_on})
+ * min(v(ibias, vss) / 0.1, 1)
.ends
