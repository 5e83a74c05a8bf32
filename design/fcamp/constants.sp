* square-law constants of the 5 v devices, w = 10 um, l = 1 um, vds = 2.5 v
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option num_threads=1
xn dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1
xp dp gp vp vp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1
vdn dn 0 2.5
vgn gn 0 1
vp vp 0 5
vdp dp 0 2.5
vgp gp 0 4
.control
* kp and vt from sqrt(id) at overdrives of about 0.15 v and 0.35 v
dc vgn 0.9 1.2 0.1
let rn = sqrt(-i(vdn))
let slopen = (rn[3] - rn[0]) / 0.3
let kpn = 2 * slopen^2 / 10 * 1e6
let vtn = 0.9 - rn[0] / slopen
echo "kpn_ua = $&kpn"
echo "vtn_v = $&vtn"
dc vgp 3.9 3.6 -0.1
let rp = sqrt(i(vdp))
let slopep = (rp[3] - rp[0]) / 0.3
let kpp = 2 * slopep^2 / 10 * 1e6
let vtp = 5 - 3.9 - rp[0] / slopep
echo "kpp_ua = $&kpp"
echo "vtp_v = $&vtp"

* lambda as gds/id at 0.3 v and 3 v, 10 ua/um
alter vgn 1.05
alter vgp 3.85
foreach vds 0.3 3.0
  alter vdn $vds
  alter vdp 5-$vds
  op
  let ln = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[gds] / @m.xn.msky130_fd_pr__nfet_g5v0d10v5[id]
  let lp = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[gds] / abs(@m.xp.msky130_fd_pr__pfet_g5v0d10v5[id])
  echo "vds $vds: gds/id nmos $&ln pmos $&lp"
end
.endc
.end
