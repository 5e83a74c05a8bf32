* gm and drain current of the input pair, folding sources and mirror, as a follower at vcm
Vdd vdd 0 {vdd}
Vref ref 0 {vdd}
Bref ref iref I = {ibias} * min(v(ref, iref) / 0.1, 1)
Vibias iref ibias 0
Vpd pd 0 0
Vinp inp 0 {vcm}
Cload out 0 {cload}
x1 vdd 0 inp out out ibias pd fcamp
.option num_threads=1
.option noopiter
.control
op
let gm_m1_us = @m.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm] * 1e6
let gm_m2_us = @m.x1.xm2.msky130_fd_pr__nfet_g5v0d10v5[gm] * 1e6
let gm_m4_us = @m.x1.xm4.msky130_fd_pr__pfet_g5v0d10v5[gm] * 1e6
let gm_m5_us = @m.x1.xm5.msky130_fd_pr__pfet_g5v0d10v5[gm] * 1e6
let gm_m10_us = @m.x1.xm10.msky130_fd_pr__nfet_g5v0d10v5[gm] * 1e6
let gm_m11_us = @m.x1.xm11.msky130_fd_pr__nfet_g5v0d10v5[gm] * 1e6
let id_m1_ua = @m.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
let id_m4_ua = abs(@m.x1.xm4.msky130_fd_pr__pfet_g5v0d10v5[id]) * 1e6
let id_m10_ua = @m.x1.xm10.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
print gm_m1_us
print gm_m2_us
print gm_m4_us
print gm_m5_us
print gm_m10_us
print gm_m11_us
print id_m1_ua
print id_m4_ua
print id_m10_ua
.endc
.end
