.option num_threads=1
* the first Newton run from the initial guess never converges on this netlist, so go straight to gmin stepping
.option noopiter
.control
* awake: pd_lv low and vddl at the corner's level; the block's current is that into vdd and vddl
* and the bias current
op
let idd_ma = (i(vibias) - i(vdd) - i(vddl)) * 1e3
print idd_ma

* powered down from 1.8 V logic: pd_lv at vddl
let level = @vddl[dc]
alter vpd_lv dc = $&level
op
let idd_pd_ua = (i(vibias) - i(vdd) - i(vddl)) * 1e6
print idd_pd_ua

* vddl held at 0 V with pd_lv tied to it: lshv's detector holds the amplifier off; the current is
* that into vdd and the bias current
alter vddl dc = 0
alter vpd_lv dc = 0
op
let idd_nolv_ua = (i(vibias) - i(vdd)) * 1e6
print idd_nolv_ua
.endc
