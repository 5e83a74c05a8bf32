* lshv_va: pd_lv swept up and down at three supplies
.model shifter lshv_va delay_rise=1n delay_fall=2n release_level=1.3 istatic=1n
N1 vdd 0 vddl pd_lv pd shifter
Vdd vdd 0 5.0
Vddl vddl 0 1.8
Vpd pd_lv 0 0
.option num_threads=1
.control
dc Vpd 0 1.98 1m
meas dc up_1v8 when v(pd)=2.5 rise=1
dc Vpd 1.98 0 -1m
meas dc down_1v8 when v(pd)=2.5 fall=1

alter Vdd dc = 4.5
alter Vddl dc = 1.62
dc Vpd 0 1.98 1m
meas dc up_1v62 when v(pd)=2.25 rise=1
dc Vpd 1.98 0 -1m
meas dc down_1v62 when v(pd)=2.25 fall=1

alter Vdd dc = 5.5
alter Vddl dc = 1.98
dc Vpd 0 1.98 1m
meas dc up_1v98 when v(pd)=2.75 rise=1
dc Vpd 1.98 0 -1m
meas dc down_1v98 when v(pd)=2.75 fall=1
.endc
.end
