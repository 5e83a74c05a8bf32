* lshv_va: vddl swept with pd_lv at 0 V and with pd_lv tied to vddl
.model shifter lshv_va delay_rise=1n delay_fall=2n release_level=1.3 istatic=1n
.model early lshv_va delay_rise=1n delay_fall=2n release_level=1.0 istatic=1n
N1 vdd 0 vddl 0 pd shifter
N2 vdd 0 vddl 0 pd_early early
N3 vdd 0 vddl vddl pd_tied shifter
Vdd vdd 0 5.0
Vddl vddl 0 0
.option num_threads=1
.control
op
let pd_no_lv = v(pd)
print pd_no_lv

dc Vddl 0 2.0 1m
meas dc release when v(pd)=2.5 fall=1
meas dc release_early when v(pd_early)=2.5 fall=1
meas dc pd_below find v(pd) at=1.2
let pd_tied_least = vecmin(v(pd_tied))
print pd_tied_least
dc Vddl 2.0 0 -1m
meas dc loss when v(pd)=2.5 rise=1
.endc
.end
