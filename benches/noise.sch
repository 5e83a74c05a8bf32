v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {noise: follower at vcm, noise referred to inp} 0 -400 0 0 0.5 0.5 {}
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
C {devices/vsource.sym} 840 0 0 0 {name=Vinp value="\{vcm\} ac 1" savecurrent=false}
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
* ngspice has no noise analysis with KLU, which the sign-off options select
.option sparse
.control
* 20 points a decade, so every decade is a point of the sweep; the total is over 1 Hz to 1 MHz
noise v(out) vinp dec 20 1 1meg
setplot noise1
let count = length(frequency)
let log_freq = log10(real(frequency))
let spot_1k = 0
let spot_100k = 0
let spot_1meg = 0
let index = 0
while index < count
  if abs(log_freq[index] - 3) < 1e-3
    let spot_1k = inoise_spectrum[index]
  end
  if abs(log_freq[index] - 5) < 1e-3
    let spot_100k = inoise_spectrum[index]
  end
  if abs(log_freq[index] - 6) < 1e-3
    let spot_1meg = inoise_spectrum[index]
  end
  let index = index + 1
end
let first_hz = real(frequency[0])
let last_hz = real(frequency[count - 1])
let total = noise2.inoise_total

* the kit's fully-on nfet_g5v0d10v5 has negative thermal noise, which shows as a nan or a low total
if abs(first_hz - 1) > 1e-6 | abs(last_hz - 1e6) > 1
  echo error: the sweep does not run from 1 Hz to 1 MHz
else
  if spot_1k > 0 & spot_100k > 0 & spot_1meg > 0 & total > 0
    let noise_1k_nv = spot_1k * 1e9
    let noise_100k_nv = spot_100k * 1e9
    let noise_1meg_nv = spot_1meg * 1e9
    let noise_rms_uv = total * 1e6
    print noise_1k_nv
    print noise_100k_nv
    print noise_1meg_nv
    print noise_rms_uv
  else
    echo error: no positive input noise at a spot frequency or over the band
  end
end
.endc
"}
