* pd held at vdd - held_drop while vddl is below release, and above it following pd_lv between
* low_level and vdd - held_drop; pd at 0 V while vdd is below power_on. Below that level pd dips by
* fast_dip while vdd rises faster than 2 V/us, by slow_dip while it rises at 0.1 V/us to 2 V/us, by
* level_dip1 and level_dip2 while vddl is between level_from and level_to, by loss_dip1 and
* loss_dip2 from loss_start to loss_end after vddl falls through release, and by hold_dip from
* hold_from to hold_to while vdd is steady
.subckt lshv vdd vss vddl pd_lv pd
Bpresent present vss V = (1 + tanh(100 * (v(vddl, vss) - {release}))) / 2
Bon on vss V = (1 + tanh(50 * (v(vdd, vss) - {power_on}))) / 2
Binput input vss V = min(max(v(pd_lv, vss) / max(v(vddl, vss), 0.1), 0), 1)
Blevel level vss V = v(on, vss) * (v(present, vss) * (v(input, vss) * (v(vdd, vss) - {held_drop})
+ + (1 - v(input, vss)) * {low_level}) + (1 - v(present, vss)) * (v(vdd, vss) - {held_drop}))

* rate of vdd in V/us
Bslope slope vss V = 1e-6 * ddt(v(vdd, vss))
Bfast fast vss V = (1 + tanh(200 * (v(slope, vss) - 2))) / 2
Bslow slow vss V = (1 + tanh(200 * (v(slope, vss) - 0.1))) / 2 - v(fast, vss)

Bwindow1 window1 vss V = (1 + tanh(200 * (v(vddl, vss) - {level_from1}))) * (1 + tanh(200 * ({level_to1} - v(vddl, vss)))) / 4
Bwindow2 window2 vss V = (1 + tanh(200 * (v(vddl, vss) - {level_from2}))) * (1 + tanh(200 * ({level_to2} - v(vddl, vss)))) / 4

* windows after present falls, clamped since a delayed edge can overshoot by a few mV; the rise of
* present opens none, since each end follows its start
Tstart1 present vss start1 vss z0=1k td={loss_start1}
Rstart1 start1 vss 1k
Tend1 present vss end1 vss z0=1k td={loss_end1}
Rend1 end1 vss 1k
Tstart2 present vss start2 vss z0=1k td={loss_start2}
Rstart2 start2 vss 1k
Tend2 present vss end2 vss z0=1k td={loss_end2}
Rend2 end2 vss 1k

* a window in time, with edges of about 0.1 ns
Bhold hold vss V = (1 + tanh(1e10 * (time - {hold_from}))) * (1 + tanh(1e10 * ({hold_to} - time))) / 4
+ * (1 - v(fast, vss)) * (1 - v(slow, vss))

Bpd pd vss V = v(level, vss) - {fast_dip} * v(fast, vss) - {slow_dip} * v(slow, vss)
+ - {level_dip1} * v(window1, vss) - {level_dip2} * v(window2, vss)
+ - {loss_dip1} * min(max((1 - v(start1, vss)) * v(end1, vss), 0), 1)
+ - {loss_dip2} * min(max((1 - v(start2, vss)) * v(end2, vss), 0), 1)
+ - {hold_dip} * v(hold, vss)
.ends
