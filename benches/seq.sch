v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {seq: transients from 0 V with uic, each supply from its own ramp} 0 -400 0 0 0.5 0.5 {}
T {pd drives cload and a copy of fcamp's pd inverter (MPD1, MPD2), whose supply ramps with vdd from its own source} 0 -200 0 0 0.3 0.3 {}
T {vdd rises in vdd_rise, and vddl rises from lv_start in lv_rise to lv_top and falls in 1 us from lv_fall} 0 -160 0 0 0.3 0.3 {}
N 0 -60 0 -30 {lab=vdd}
N 0 30 0 60 {lab=0}
N 140 -60 140 -30 {lab=vddl}
N 140 30 140 60 {lab=0}
N 280 -60 280 -30 {lab=pd_lv}
N 280 30 280 60 {lab=0}
N 420 -60 420 -30 {lab=vdd_inv}
N 420 30 420 60 {lab=0}
N 700 -60 700 -30 {lab=pd}
N 700 30 700 60 {lab=0}
N 980 -90 980 -60 {lab=vdd}
N 1020 -90 1020 -60 {lab=vddl}
N 1000 60 1000 90 {lab=0}
N 860 0 920 0 {lab=pd_lv}
N 1080 0 1140 0 {lab=pd}
N 1420 -100 1450 -100 {lab=vdd_inv}
N 1420 100 1450 100 {lab=0}
C {devices/vsource.sym} 0 0 0 0 {name=Vdd value="pwl(0 0 \{vdd_rise\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 0 -60 3 1 {name=p1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 60 0 0 {name=g1 lab=0}
C {devices/vsource.sym} 140 0 0 0 {name=Vddl value="pwl(0 0 \{lv_start\} 0 \{lv_start + lv_rise\} \{lv_top\} \{lv_fall\} \{lv_top\} \{lv_fall + 1u\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 140 -60 3 1 {name=p2 sig_type=std_logic lab=vddl}
C {devices/gnd.sym} 140 60 0 0 {name=g2 lab=0}
C {devices/vsource.sym} 280 0 0 0 {name=Vpd_lv value=0 savecurrent=false}
C {devices/lab_pin.sym} 280 -60 3 1 {name=p3 sig_type=std_logic lab=pd_lv}
C {devices/gnd.sym} 280 60 0 0 {name=g3 lab=0}
C {devices/vsource.sym} 420 0 0 0 {name=Vdd_inv value="pwl(0 0 \{vdd_rise\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 420 -60 3 1 {name=p4 sig_type=std_logic lab=vdd_inv}
C {devices/gnd.sym} 420 60 0 0 {name=g4 lab=0}
C {devices/capa.sym} 700 0 0 0 {name=Cload m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 -60 3 1 {name=p5 sig_type=std_logic lab=pd}
C {devices/gnd.sym} 700 60 0 0 {name=g5 lab=0}
C {lshv/lshv.sym} 1000 0 0 0 {name=x1}
C {devices/lab_pin.sym} 980 -90 3 1 {name=p6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -90 3 1 {name=p7 sig_type=std_logic lab=vddl}
C {devices/gnd.sym} 1000 90 0 0 {name=g6 lab=0}
C {devices/lab_pin.sym} 860 0 0 0 {name=p8 sig_type=std_logic lab=pd_lv}
C {devices/lab_pin.sym} 1140 0 0 1 {name=p9 sig_type=std_logic lab=pd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -100 0 0 {name=MPD1 W=2.32 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=p10 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=p11 sig_type=std_logic lab=vdd_inv}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=p12 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 1450 -100 0 1 {name=p13 sig_type=std_logic lab=vdd_inv}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 100 0 0 {name=MPD2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1380 100 0 0 {name=p14 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1420 70 0 1 {name=p15 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 1420 130 0 1 {name=p16 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1450 100 0 1 {name=p17 sig_type=std_logic lab=0}
C {devices/code_shown.sym} 0 250 0 0 {name=measure only_toplevel=false value=".option num_threads=1
.param vdd_rise=1u lv_start=1u lv_rise=1u lv_top=0 lv_fall=100u
.csparam corner_vdd=\{vdd\}
.csparam corner_vddl=\{vddl\}
.control
let half = corner_vdd / 2
set corner_vddl = \\"$&corner_vddl\\"

* vdd ramps in 1 us and in 10 us with vddl and pd_lv at 0 V, read once vdd is above 1.5 V
* the 1 us ramp is read at 0.2 ns steps up to 1.2 us, since at sf and ss at -40 C pd catches up
* with vdd within about 30 mV above 1.5 V, and from there to 11 us in a second run at 10 ns steps
alterparam vdd_rise = 1u
reset
tran 0.2n 1.2u 0 0.2n uic
let gap = v(vdd) - v(pd)
meas tran above when v(vdd)=1.5 rise=1 >> seq.meas
meas tran fast_ramp max gap from=above >> seq.meas
set fast_ramp = \\"$&fast_ramp\\"

reset
tran 10n 11u 0 10n uic
let gap = v(vdd) - v(pd)
meas tran fast_hold max gap from=1.2u >> seq.meas
if fast_hold > $fast_ramp
  set fast_ramp = \\"$&fast_hold\\"
end

alterparam vdd_rise = 10u
reset
tran 10n 20u 0 10n uic
let gap = v(vdd) - v(pd)
meas tran above when v(vdd)=1.5 rise=1 >> seq.meas
meas tran slow_ramp max gap from=above >> seq.meas
let vdd_ramp_drop_v = slow_ramp
if $fast_ramp > slow_ramp
  let vdd_ramp_drop_v = $fast_ramp
end
print vdd_ramp_drop_v

* vddl up from 1 us to 2 us with pd_lv low, down from 10 us to 11 us, and read from 13 us to the end
alterparam vdd_rise = 1u
alterparam lv_start = 1u
alterparam lv_rise = 1u
alterparam lv_top = $corner_vddl
alterparam lv_fall = 10u
reset
tran 10n 16u 0 10n uic
let gap = v(vdd) - v(pd)
meas tran before find v(pd) at=10u >> seq.meas
meas tran lost max gap from=13u to=16u >> seq.meas
if before < half
  let lv_loss_drop_v = lost
  print lv_loss_drop_v
else
  echo pd was not low before vddl fell, so the loss of vddl is not measured
end

* vddl from 0 V to 1.0 V between 10 us and 20 us, pd_lv low
alterparam lv_start = 10u
alterparam lv_rise = 10u
alterparam lv_top = 1.0
alterparam lv_fall = 100u
reset
tran 10n 20u 0 10n uic
let gap = v(vdd) - v(pd)
meas tran held max gap from=10u to=20u >> seq.meas
let lv_low_drop_v = held
print lv_low_drop_v
.endc
"}
