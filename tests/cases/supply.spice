* follower drawing supply_on from vdd and ibias into 100k, or supply_off alone when pd is high
.subckt fcamp vdd vss inp inn out ibias pd
Bout out vss V = v(inp, vss)
Bsupply vdd vss I = v(pd, vss) > v(vdd, vss) / 2 ? {supply_off} : {supply_on}
Bbias ibias vss I = v(pd, vss) > v(vdd, vss) / 2 ? 0 : v(ibias, vss) / 100k
.ends
