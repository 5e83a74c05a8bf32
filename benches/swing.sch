v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swing: open-loop gain with the output held at each point by an L-C servo} 0 -400 0 0 0.5 0.5 {}
T {the ibias reference falls to zero current over the last 0.1 V below its rail, so in power-down the pin rises to vdd} 0 -200 0 0 0.3 0.3 {}
T {the small-signal value of probe is the operating point of out,
so each ac point also gives the output it was taken at} 1680 -200 0 0 0.3 0.3 {}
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
N 1120 30 1120 60 {lab=sense}
N 1260 -60 1260 -30 {lab=sense}
N 1260 30 1260 60 {lab=drive}
N 1400 -60 1400 -30 {lab=sense}
N 1400 30 1400 60 {lab=inn}
N 1540 -60 1540 -30 {lab=out}
N 1540 30 1540 60 {lab=0}
N 1680 -60 1680 -30 {lab=unit}
N 1680 30 1680 60 {lab=0}
N 1820 -60 1820 -30 {lab=probe}
N 1820 30 1820 60 {lab=0}
N 2160 -80 2160 -50 {lab=vdd}
N 2160 50 2160 80 {lab=0}
N 2020 -40 2080 -40 {lab=inp}
N 2020 -20 2080 -20 {lab=inn}
N 2020 20 2080 20 {lab=ibias}
N 2020 40 2080 40 {lab=pd}
N 2240 0 2300 0 {lab=out}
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
C {devices/lab_pin.sym} 1120 60 3 0 {name=p11 sig_type=std_logic lab=sense}
C {devices/capa.sym} 1260 0 0 0 {name=Cservo m=1 value=1G footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1260 -60 3 1 {name=p12 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1260 60 3 0 {name=p13 sig_type=std_logic lab=drive}
C {devices/vsource.sym} 1400 0 0 0 {name=Vshift value=0 savecurrent=false}
C {devices/lab_pin.sym} 1400 -60 3 1 {name=p14 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1400 60 3 0 {name=p15 sig_type=std_logic lab=inn}
C {devices/capa.sym} 1540 0 0 0 {name=Cload m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1540 -60 3 1 {name=p16 sig_type=std_logic lab=out}
C {devices/gnd.sym} 1540 60 0 0 {name=g6 lab=0}
C {devices/vsource.sym} 1680 0 0 0 {name=Vunit value="0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 1680 -60 3 1 {name=p17 sig_type=std_logic lab=unit}
C {devices/gnd.sym} 1680 60 0 0 {name=g7 lab=0}
C {devices/bsource.sym} 1820 0 0 0 {name=Bprobe VAR=V FUNC="v(out) * v(unit)" m=1}
C {devices/lab_pin.sym} 1820 -60 3 1 {name=p18 sig_type=std_logic lab=probe}
C {devices/gnd.sym} 1820 60 0 0 {name=g8 lab=0}
C {fcamp/fcamp.sym} 2160 0 0 0 {name=x1}
C {devices/lab_pin.sym} 2160 -80 3 1 {name=p19 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 2160 80 0 0 {name=g9 lab=0}
C {devices/lab_pin.sym} 2020 -40 0 0 {name=p20 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2020 -20 0 0 {name=p21 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2020 20 0 0 {name=p22 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2020 40 0 0 {name=p23 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2300 0 0 1 {name=p24 sig_type=std_logic lab=out}
C {devices/code_shown.sym} 0 250 0 0 {name=measure only_toplevel=false value=".option num_threads=1
* each point starts its operating point by gmin stepping, which the first Newton run never spares
.option noopiter
.control
* supply and common mode from their sources, so no operating point is spent on reading them
let common = @vinp[dc]
set common = \\"$&common\\"
let supply = floor(@vdd[dc] * 1000 + 0.5)
set supply_mv = \\"$&supply\\"
let middle = 100 * floor(supply / 200 + 0.5)
set middle_mv = \\"$&middle\\"
set floor_db = 40

* middle point, shared by both sides
let shift = $middle_mv / 1000 - $common
alter vshift dc = $&shift
ac lin 1 1 1
let ratio = v(out) / (v(inp) - v(inn))
let middle_gain = db(ratio)
let middle_phase = ph(ratio) * 180 / pi
let middle_out = real(v(probe))
set middle_ok = 1
if abs(middle_phase) > 45 | middle_gain < $floor_db
  set middle_ok = 0
end
set middle_gain = \\"$&middle_gain\\"
set middle_out = \\"$&middle_out\\"

* every point's output and gain for the datasheet, in the run's folder
echo out gain_db > swing_curve.txt
echo $middle_out $middle_gain >> swing_curve.txt

* each side visits its levels (1.5 V, 1.0 V and 0.5 V, or as far below vdd), then the end of the sweep
* at 0.2 V (vdd - 0.2 V) unless a level is already below 40 dB; the first point below 40 dB and the
* point before it bracket the end of the range
foreach side -1 1
  if $side < 0
    set levels = ( 1500 1000 500 )
    set names = ( gain_1v5_db gain_1v0_db gain_lo_db )
    set last_mv = 200
  else
    let inner = $supply_mv - 1500
    let center = $supply_mv - 1000
    let outer = $supply_mv - 500
    set levels = ( $&inner $&center $&outer )
    set names = ( gain_vdd_1v5_db gain_vdd_1v0_db gain_hi_db )
    let last = $supply_mv - 200
    set last_mv = \\"$&last\\"
  end
  set prev_out = $middle_out
  set prev_gain = $middle_gain
  set good_mv = $middle_mv
  set good_out = $middle_out
  set good_gain = $middle_gain
  set third_out = $middle_out
  set third_gain = $middle_gain
  let offset = $middle_mv / 1000 - $middle_out
  set offset = \\"$&offset\\"
  set bad = 0
  set passed = 0
  set index = 1
  set attempts = 0

  * the output sits short of its target by the input voltage, so each level is aimed 0.5 mV past itself
  * by the shortfall of the point before, and aimed again (twice at most) while it still falls short,
  * never past the end of the sweep
  while $index < 5
    if $index < 4
      let aim = $levels[$index] + $side * 0.5 + $offset * 1000
      if (aim - $last_mv) * $side > 0
        let aim = $last_mv
      end
      set target_mv = \\"$&aim\\"
    else
      if $bad > 0 | $middle_ok < 1
        break
      end
      set target_mv = $last_mv
    end
    let shift = $target_mv / 1000 - $common
    alter vshift dc = $&shift
    ac lin 1 1 1
    let out_dc = real(v(probe))
    set out_dc = \\"$&out_dc\\"
    let ratio = v(out) / (v(inp) - v(inn))
    let gain = db(ratio)
    set gain = \\"$&gain\\"
    echo $out_dc $gain >> swing_curve.txt

    * levels passed on this step, nearest first, each read between this point and the one before
    foreach rank 1 2 3
      if $rank > $passed
        let level = $levels[$rank] / 1000
        if ($out_dc - level) * $side >= 0
          set passed = $rank
          if ($prev_out - level) * $side < 0
            let level_gain = $prev_gain + (level - $prev_out) * ($gain - $prev_gain) / ($out_dc - $prev_out)
            set $names[$rank] = \\"$&level_gain\\"
          end
        end
      end
    end

    if $bad < 1
      if $gain < $floor_db
        set bad = 1
        set bad_mv = $target_mv
        set bad_out = $out_dc
        set bad_gain = $gain
        let latest_offset = $target_mv / 1000 - $out_dc
        set latest_offset = \\"$&latest_offset\\"
      else
        set third_out = $good_out
        set third_gain = $good_gain
        set good_mv = $target_mv
        set good_out = $out_dc
        set good_gain = $gain
      end
    end
    set prev_out = $out_dc
    set prev_gain = $gain
    let offset = $target_mv / 1000 - $out_dc
    set offset = \\"$&offset\\"

    if $index < 4 & $passed < $index & $attempts < 2
      let count = $attempts + 1
      set attempts = \\"$&count\\"
    else
      let count = $index + 1
      set index = \\"$&count\\"
      set attempts = 0
    end
  end

  * the end of the range on the parabola through the bracket and the last point to leave it, or on the
  * straight line between the bracket's points where the parabola has no root inside; the next point is
  * aimed there, or by false position with an end kept twice halved in weight (Illinois) where the
  * parabola fails, until the bracket is 50 mV wide or the last point lies within 5 mV of the end
  if $middle_ok > 0 & $bad > 0
    set weight_good = 1
    set weight_bad = 1
    set kept = 0
    set tries = 0
    set latest_out = $bad_out
    set searching = 1
    while $searching > 0
      let end_v = $good_out + ($good_gain - $floor_db) * ($bad_out - $good_out) / ($good_gain - $bad_gain)
      set on_parabola = 0
      if abs($third_out - $good_out) > 1e-6 & abs($third_out - $bad_out) > 1e-6 & abs($bad_out - $good_out) > 1e-6
        let span = $bad_out - $good_out
        let first_slope = ($bad_gain - $good_gain) / span
        let second_slope = ($third_gain - $bad_gain) / ($third_out - $bad_out)
        let curve = (second_slope - first_slope) / ($third_out - $good_out)
        let linear = first_slope - curve * span
        let excess = $good_gain - $floor_db
        let root = linear ^ 2 - 4 * curve * excess
        * roots as excess / half_sum and half_sum / curve, which keeps the one near the line exact
        if root >= 0
          let direction = 1
          if linear < 0
            let direction = -1
          end
          let half_sum = -(linear + direction * sqrt(root)) / 2
          if abs(half_sum) > 0
            let step = excess / half_sum
            if step / span >= 0 & step / span <= 1
              let end_v = $good_out + step
              set on_parabola = 1
            end
          end
          if abs(curve) > 0
            let step = half_sum / curve
            if step / span >= 0 & step / span <= 1
              let end_v = $good_out + step
              set on_parabola = 1
            end
          end
        end
      end

      let width = abs($good_out - $bad_out)
      if width <= 0.05 | abs(end_v - $latest_out) <= 0.005 | $tries >= 8
        set searching = 0
        break
      end

      * the output sits short of its target by the input voltage, as on the levels
      let inside = (end_v - $good_out) / ($bad_out - $good_out)
      if $on_parabola > 0 & inside > 0.02 & inside < 0.98
        let next = (end_v + $latest_offset) * 1000
      else
        let above = ($good_gain - $floor_db) * $weight_good
        let below = ($bad_gain - $floor_db) * $weight_bad
        let next = $good_mv + above * ($bad_mv - $good_mv) / (above - below)
      end
      set target_mv = \\"$&next\\"
      let shift = $target_mv / 1000 - $common
      alter vshift dc = $&shift
      ac lin 1 1 1
      let out_dc = real(v(probe))
      set out_dc = \\"$&out_dc\\"
      let ratio = v(out) / (v(inp) - v(inn))
      let gain = db(ratio)
      set gain = \\"$&gain\\"
      echo $out_dc $gain >> swing_curve.txt
      if $gain >= $floor_db
        if $kept > 0
          let half = $weight_bad / 2
          set weight_bad = \\"$&half\\"
        end
        set kept = 1
        set weight_good = 1
        set third_out = $good_out
        set third_gain = $good_gain
        set good_mv = $target_mv
        set good_out = $out_dc
        set good_gain = $gain
      else
        if $kept < 0
          let half = $weight_good / 2
          set weight_good = \\"$&half\\"
        end
        set kept = -1
        set weight_bad = 1
        set third_out = $bad_out
        set third_gain = $bad_gain
        set bad_mv = $target_mv
        set bad_out = $out_dc
        set bad_gain = $gain
      end
      set latest_out = $out_dc
      let latest_offset = $target_mv / 1000 - $out_dc
      set latest_offset = \\"$&latest_offset\\"
      let count = $tries + 1
      set tries = \\"$&count\\"
    end
    if $side < 0
      set vout_min = \\"$&end_v\\"
    else
      set vout_max = \\"$&end_v\\"
    end
  end

  * gain of 40 dB or more to the end of the sweep, so the range reaches at least that far
  if $middle_ok > 0 & $bad < 1
    echo note: gain at least $floor_db dB to the end of the sweep at $good_out V
    if $side < 0
      set vout_min = \\"$good_out\\"
    else
      set vout_max = \\"$good_out\\"
    end
  end
end

if $middle_ok > 0
  let vout_min = $vout_min
  let vout_max = $vout_max
  print vout_min
  print vout_max
else
  echo no swing range: open-loop gain at $common V is below $floor_db dB or the amplifier inverts
end

* a level the output never reached prints nothing and fails its row
if $?gain_lo_db
  let gain_lo_db = $gain_lo_db
  print gain_lo_db
end
if $?gain_hi_db
  let gain_hi_db = $gain_hi_db
  print gain_hi_db
end
if $?gain_1v0_db
  let gain_1v0_db = $gain_1v0_db
  print gain_1v0_db
end
if $?gain_1v5_db
  let gain_1v5_db = $gain_1v5_db
  print gain_1v5_db
end
if $?gain_vdd_1v5_db
  let gain_vdd_1v5_db = $gain_vdd_1v5_db
  print gain_vdd_1v5_db
end
if $?gain_vdd_1v0_db
  let gain_vdd_1v0_db = $gain_vdd_1v0_db
  print gain_vdd_1v0_db
end

* least of the four inner levels
if $?gain_1v0_db & $?gain_1v5_db & $?gain_vdd_1v5_db & $?gain_vdd_1v0_db
  let gain_out_db = $gain_1v0_db
  foreach inner_gain $gain_1v5_db $gain_vdd_1v5_db $gain_vdd_1v0_db
    if $inner_gain < gain_out_db
      let gain_out_db = $inner_gain
    end
  end
  print gain_out_db
end
.endc
"}
