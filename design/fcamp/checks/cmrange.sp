* tail source of fcamp at the ends of the input common-mode range, as a follower
.include NETLIST
.option num_threads=1
vdd vdd 0 5
iib 0 ibias 10u
vpd pd 0 0
vin inp 0 2.5
x1 vdd 0 inp out out ibias pd fcamp
.control
op
let i3_mid = @m.x1.xm3.msky130_fd_pr__nfet_g5v0d10v5[id]
set i3_mid = "$&i3_mid"
foreach vcm 1.5 3.5
  alter vin $vcm
  op
  let margin = v(x1.tail) - @m.x1.xm3.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let ratio = @m.x1.xm3.msky130_fd_pr__nfet_g5v0d10v5[id] / $i3_mid
  echo "vcm $vcm: m3_margin_v = $&margin i3_ratio = $&ratio"
end
.endc
.end
