* cascode branch currents of fcamp while slewing as a follower
.include NETLIST
.option num_threads=1
vdd vdd 0 5
iib 0 ibias 10u
vpd pd 0 0
vin inp 0 pulse(1.5 3.5 1u 1n 1n 2u 4u)
cl out 0 10p
x1 vdd 0 inp out out ibias pd fcamp
.save all @m.x1.xm6.msky130_fd_pr__pfet_g5v0d10v5[id] @m.x1.xm7.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.x1.xm3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.x1.xm3.msky130_fd_pr__nfet_g5v0d10v5[gm]
.control
tran 2n 5u
let i6 = @m.x1.xm6.msky130_fd_pr__pfet_g5v0d10v5[id]
let i7 = @m.x1.xm7.msky130_fd_pr__pfet_g5v0d10v5[id]
let i3 = @m.x1.xm3.msky130_fd_pr__nfet_g5v0d10v5[id]
let gm3 = @m.x1.xm3.msky130_fd_pr__nfet_g5v0d10v5[gm]
meas tran rise_mid when v(out)=2.5 rise=1
meas tran fall_mid when v(out)=2.5 fall=1
meas tran i6_rise find i6 at=rise_mid
meas tran i7_fall find i7 at=fall_mid

* tail current and its gate, settled before the falling edge and at its middle
meas tran i3_rest find i3 at=2.9u
meas tran gm3_rest find gm3 at=2.9u
meas tran nb1_rest find v(x1.nb1) at=2.9u
meas tran i3_fall find i3 at=fall_mid
meas tran nb1_fall find v(x1.nb1) at=fall_mid
meas tran r20 when v(out)=1.9 rise=1
meas tran r80 when v(out)=3.1 rise=1
meas tran f80 when v(out)=3.1 fall=1
meas tran f20 when v(out)=1.9 fall=1
let ua6 = i6_rise * 1e6
let ua7 = i7_fall * 1e6
let sr_rise = 1.2 / (r80 - r20) / 1e6
let sr_fall = 1.2 / (f20 - f80) / 1e6
echo "m6_ua_rising = $&ua6"
echo "m7_ua_falling = $&ua7"
echo "sr_rise = $&sr_rise"
echo "sr_fall = $&sr_fall"

* the dip of I3 read from the dip of nb1 through gm3, to set beside the simulated one
let i3_dip = (i3_rest - i3_fall) * 1e6
let nb1_dip = (nb1_rest - nb1_fall) * 1e3
let i3_dip_from_nb1 = gm3_rest * (nb1_rest - nb1_fall) * 1e6
echo "m3_ua_dip_falling = $&i3_dip"
echo "nb1_mv_dip_falling = $&nb1_dip"
echo "m3_ua_dip_from_nb1 = $&i3_dip_from_nb1"
.endc
.end
