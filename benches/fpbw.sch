v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fpbw: follower, 1 V sine about vcm, distortion against frequency} 0 -400 0 0 0.5 0.5 {}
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
N 980 -60 980 -30 {lab=out}
N 980 30 980 60 {lab=0}
N 1340 -80 1340 -50 {lab=vdd}
N 1340 50 1340 80 {lab=0}
N 1200 -40 1260 -40 {lab=inp}
N 1200 -20 1260 -20 {lab=out}
N 1200 20 1260 20 {lab=ibias}
N 1200 40 1260 40 {lab=pd}
N 1420 0 1480 0 {lab=out}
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
C {devices/vsource.sym} 840 0 0 0 {name=Vinp value="sin(\{vcm\} 1 1meg)" savecurrent=false}
C {devices/lab_pin.sym} 840 -60 3 1 {name=p8 sig_type=std_logic lab=inp}
C {devices/gnd.sym} 840 60 0 0 {name=g4 lab=0}
C {devices/capa.sym} 980 0 0 0 {name=Cload m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 -60 3 1 {name=p9 sig_type=std_logic lab=out}
C {devices/gnd.sym} 980 60 0 0 {name=g5 lab=0}
C {fcamp/fcamp.sym} 1340 0 0 0 {name=x1}
C {devices/lab_pin.sym} 1340 -80 3 1 {name=p10 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 1340 80 0 0 {name=g6 lab=0}
C {devices/lab_pin.sym} 1200 -40 0 0 {name=p11 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1200 -20 0 0 {name=p12 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1200 20 0 0 {name=p13 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1200 40 0 0 {name=p14 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1480 0 0 1 {name=p15 sig_type=std_logic lab=out}
C {devices/code_shown.sym} 0 250 0 0 {name=measure only_toplevel=false value=".option num_threads=1
* the first Newton run from the initial guess never converges on this netlist, so go straight to gmin stepping
.option noopiter
.control
op
let centre = v(inp)
set centre = \\"$&centre\\"

* up from 1 MHz in tenths of a decade to the first frequency past 1% distortion, then five
* halvings of that step; ngspice keeps no vector across plots, so the sweep lives in variables
set freq = 1e6
set low = 0
set high = 0
set halvings = 0
set failed = 0
repeat 40
  alter @vinp[sin] = [ $centre 1 $freq ]
  let period = 1 / $freq
  let step = period / 200
  let stop = 2 * period
  tran $&step $&stop 0 $&step

  * distortion over the second period, on 200 even steps, as the power that is not the fundamental;
  * the follower settles within 0.1 us, and a slewing output meets its input once a period
  linearize v(out)
  if length(time) <> 401
    echo error: no even steps at $freq Hz
    set failed = 1
    break
  end
  let wave = v(out)[200, 399]
  let phase = 2 * pi * $freq * time[200, 399]
  let swing = wave - mean(wave)
  let in_phase = 2 * mean(swing * sin(phase))
  let quadrature = 2 * mean(swing * cos(phase))
  let fundamental = (in_phase ^ 2 + quadrature ^ 2) / 2
  let rest = mean(swing ^ 2) - fundamental
  if rest < 0
    let rest = 0
  end
  let distortion = sqrt(rest / fundamental)
  set distortion = \\"$&distortion\\"
  destroy all

  if $high = 0
    if $distortion > 0.01
      if $low = 0
        echo error: distortion of $distortion at the first frequency, $freq Hz
        set failed = 1
        break
      end
      set high = $freq
    else
      set low = $freq
      let next = $freq * 10 ^ 0.1
      if next > 16e6
        echo error: distortion below 1% up to 16 MHz
        set failed = 1
        break
      end
      set freq = \\"$&next\\"
    end
  else
    if $distortion > 0.01
      set high = $freq
    else
      set low = $freq
    end
    let halvings = $halvings + 1
    set halvings = \\"$&halvings\\"
  end
  if $halvings >= 5
    break
  end
  if $high > 0
    let next = sqrt($low * $high)
    set freq = \\"$&next\\"
  end
end

if $failed = 0 & $halvings >= 5
  let fpbw_mhz = sqrt($low * $high) / 1e6
  print fpbw_mhz
else
  if $failed = 0
    echo error: the sweep ended before the bisection
  end
end
.endc
"}
