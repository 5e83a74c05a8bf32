v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rejection: common-mode and supply gain against the differential gain, output held at vcm by an L-C servo} 0 -400 0 0 0.5 0.5 {}
T {the ibias reference falls to zero current over the last 0.1 V below its rail, so in power-down the pin rises to vdd} 0 -200 0 0 0.3 0.3 {}
N 0 -60 0 -30 {lab=vdd}
N 0 30 0 60 {lab=0}
N 140 -60 140 -30 {lab=ref}
N 140 30 140 60 {lab=0}
N 280 -60 280 -30 {lab=ref}
N 280 30 280 60 {lab=iref}
N 420 -60 420 -30 {lab=iref}
N 420 30 420 60 {lab=ibias}
N 560 -60 560 -30 {lab=pd}
N 560 30 560 60 {lab=0}
N 840 -60 840 -30 {lab=inp}
N 840 30 840 60 {lab=0}
N 980 -60 980 -30 {lab=drive}
N 980 30 980 60 {lab=0}
N 1120 -60 1120 -30 {lab=out}
N 1120 30 1120 60 {lab=inn}
N 1260 -60 1260 -30 {lab=inn}
N 1260 30 1260 60 {lab=drive}
N 1400 -60 1400 -30 {lab=out}
N 1400 30 1400 60 {lab=0}
N 1740 -80 1740 -50 {lab=vdd}
N 1740 50 1740 80 {lab=0}
N 1600 -40 1660 -40 {lab=inp}
N 1600 -20 1660 -20 {lab=inn}
N 1600 20 1660 20 {lab=ibias}
N 1600 40 1660 40 {lab=pd}
N 1820 0 1880 0 {lab=out}
C {devices/vsource.sym} 0 0 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 0 -60 3 1 {name=p1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 60 0 0 {name=g1 lab=0}
C {devices/vsource.sym} 140 0 0 0 {name=Vref value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 140 -60 3 1 {name=p2 sig_type=std_logic lab=ref}
C {devices/gnd.sym} 140 60 0 0 {name=g2 lab=0}
C {devices/bsource.sym} 280 0 0 0 {name=Bref VAR=I FUNC="\{ibias\} * min(v(ref, iref) / 0.1, 1)" m=1}
C {devices/lab_pin.sym} 280 -60 3 1 {name=p3 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 280 60 3 0 {name=p4 sig_type=std_logic lab=iref}
C {devices/vsource.sym} 420 0 0 0 {name=Vibias value=0 savecurrent=false}
C {devices/lab_pin.sym} 420 -60 3 1 {name=p5 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 420 60 3 0 {name=p6 sig_type=std_logic lab=ibias}
C {devices/vsource.sym} 560 0 0 0 {name=Vpd value="0" savecurrent=false}
C {devices/lab_pin.sym} 560 -60 3 1 {name=p7 sig_type=std_logic lab=pd}
C {devices/gnd.sym} 560 60 0 0 {name=g3 lab=0}
C {devices/vsource.sym} 840 0 0 0 {name=Vinp value=\{vcm\} savecurrent=false}
C {devices/lab_pin.sym} 840 -60 3 1 {name=p8 sig_type=std_logic lab=inp}
C {devices/gnd.sym} 840 60 0 0 {name=g4 lab=0}
C {devices/vsource.sym} 980 0 0 0 {name=Vdrive value="0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 980 -60 3 1 {name=p9 sig_type=std_logic lab=drive}
C {devices/gnd.sym} 980 60 0 0 {name=g5 lab=0}
C {devices/ind.sym} 1120 0 0 0 {name=Lservo m=1 value=1G footprint=1206 device=inductor}
C {devices/lab_pin.sym} 1120 -60 3 1 {name=p10 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1120 60 3 0 {name=p11 sig_type=std_logic lab=inn}
C {devices/capa.sym} 1260 0 0 0 {name=Cservo m=1 value=1G footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1260 -60 3 1 {name=p12 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1260 60 3 0 {name=p13 sig_type=std_logic lab=drive}
C {devices/capa.sym} 1400 0 0 0 {name=Cload m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 -60 3 1 {name=p14 sig_type=std_logic lab=out}
C {devices/gnd.sym} 1400 60 0 0 {name=g6 lab=0}
C {fcamp/fcamp.sym} 1740 0 0 0 {name=x1}
C {devices/lab_pin.sym} 1740 -80 3 1 {name=p15 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 1740 80 0 0 {name=g7 lab=0}
C {devices/lab_pin.sym} 1600 -40 0 0 {name=p16 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1600 -20 0 0 {name=p17 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1600 20 0 0 {name=p18 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1600 40 0 0 {name=p19 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1880 0 0 1 {name=p20 sig_type=std_logic lab=out}
C {devices/code_shown.sym} 0 250 0 0 {name=measure only_toplevel=false value=".option num_threads=1
* the first Newton run from the initial guess never converges on this netlist, so go straight to gmin stepping
.option noopiter
.control
* three runs of two points, 1 Hz and 100 kHz: the drive alone, drive and inp together, vdd alone
ac dec 1 1 100k
let diff_out = v(out)
let diff_in = v(inp) - v(inn)
let diff_cm = (v(inp) + v(inn)) / 2

alter @vinp[acmag] = 1
ac dec 1 1 100k
let common_out = v(out)
let common_in = v(inp) - v(inn)
let common_cm = (v(inp) + v(inn)) / 2

alter @vinp[acmag] = 0
alter @vdrive[acmag] = 0
alter @vdd[acmag] = 1
ac dec 1 1 100k
let supply_out = v(out)
let supply_in = v(inp) - v(inn)
let supply_cm = (v(inp) + v(inn)) / 2
let supply = v(vdd)

* differential and common-mode gain from the first two runs, then the supply gain
let d1 = ac1.diff_in
let c1 = ac1.diff_cm
let o1 = ac1.diff_out
let d2 = ac2.common_in
let c2 = ac2.common_cm
let o2 = ac2.common_out
let det = d1 * c2 - d2 * c1
let count = length(frequency)
let first_hz = real(frequency[0])
let last_hz = real(frequency[count - 1])

if count <> 6 | abs(first_hz - 1) > 1e-6 | abs(last_hz - 1e5) > 0.1
  echo error: the sweep does not run from 1 Hz to 100 kHz
else
  if mag(det[0]) = 0 | mag(det[count - 1]) = 0
    echo error: the differential and common-mode drives are not independent
  else
    let diff_gain = (o1 * c2 - o2 * c1) / det
    let common_gain = (d1 * o2 - d2 * o1) / det
    let supply_gain = (supply_out - diff_gain * supply_in - common_gain * supply_cm) / supply
    let phase_start = cph(diff_gain[0]) * 180 / pi
    let common_low = min(mag(common_gain[0]), mag(common_gain[count - 1]))
    let supply_low = min(mag(supply_gain[0]), mag(supply_gain[count - 1]))
    * an inverting amplifier holds the servo by positive feedback, so its gains mean nothing
    if abs(phase_start) >= 45
      echo error: open-loop phase at 1 Hz is $&phase_start degrees so the amplifier inverts
    else
      if common_low = 0 | supply_low = 0
        echo error: no common-mode or supply gain to divide by
      else
        let cmrr = db(diff_gain / common_gain)
        let psrr = db(diff_gain / supply_gain)
        let cmrr_dc_db = cmrr[0]
        let cmrr_100k_db = cmrr[count - 1]
        let psrr_dc_db = psrr[0]
        let psrr_100k_db = psrr[count - 1]
        print cmrr_dc_db
        print cmrr_100k_db
        print psrr_dc_db
        print psrr_100k_db
      end
    end
  end
end
.endc
"}
