* lshv_va: edges of pd_lv at vddl of 1.8 V, the levels of pd, and the current into vdd
.model shifter lshv_va delay_rise=1n delay_fall=2n release_level=1.3 istatic=1n
N1 vdd 0 vddl pd_lv pd shifter
Vdd vdd 0 5.0
Vddl vddl 0 1.8
Vpd pd_lv 0 dc 0 pwl(0 0 10n 0 10.1n 1.8 30n 1.8 30.1n 0)
.option num_threads=1
.control
tran 10p 60n
meas tran rise trig v(pd_lv) val=0.9 rise=1 targ v(pd) val=2.5 rise=1
meas tran fall trig v(pd_lv) val=0.9 fall=1 targ v(pd) val=2.5 fall=1
meas tran pd_high find v(pd) at=29n
meas tran pd_low find v(pd) at=59n
let delay_rise_ns = rise * 1e9
let delay_fall_ns = fall * 1e9
print delay_rise_ns delay_fall_ns
op
let idd_na = -i(vdd) * 1e9
print idd_na
.endc
.end
