* tail current and the nb1 reference at the operating point, for mismatch draws
Vdd vdd 0 {vdd}
Vref ref 0 {vdd}
Bref ref iref I = {ibias} * min(v(ref, iref) / 0.1, 1)
Vibias iref ibias 0
Vpd pd 0 0
Vinp inp 0 {vcm}
Cload out 0 {cload}
x1 vdd 0 inp out out ibias pd fcamp
.option num_threads=1
.control
op
let nb1_mv = v(x1.nb1) * 1e3
let tail_ua = @m.x1.xm3.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
let source_ua = abs(@m.x1.xm4.msky130_fd_pr__pfet_g5v0d10v5[id]) * 1e6
let gm_id_tail = @m.x1.xm3.msky130_fd_pr__nfet_g5v0d10v5[gm] / @m.x1.xm3.msky130_fd_pr__nfet_g5v0d10v5[id]
print nb1_mv
print tail_ua
print source_ua
print gm_id_tail
.endc
.end
