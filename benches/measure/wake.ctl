.option num_threads=1
.model swpreset sw vt=0.5 vh=0.1 ron=1 roff=1e12
.control
* supply and common mode from their sources, so no operating point is spent on reading them
let rail = @vdd[dc]
set rail = "$&rail"
let common = @vinp[dc]
set common = "$&common"
set slowest = 0
set settled = 0

* the output is high impedance in power-down, so the switch presets it until 0.5 us
foreach start 0 $rail
  alter vpreset dc = $start
  * the run ends 1 us past the 5 us limit; the output stays within 0.5 mV of its final value from
  * 2 us on at tt, ss_hot and fs_cold, and a run that has not settled by then fails its row
  tran 2n 7u 0 20n
  * the edge is pd_in, the drive of the power-down input, falling through half its starting
  * level: vdd into fcamp's pd, vddl into fcamp_ls's pd_lv
  let pd_start = v(pd_in)
  let half = pd_start[0] / 2
  meas tran pd_fall when v(pd_in)=$&half fall=1 >> wake.meas
  let miss = abs(v(out) - $common) - 0.01 * $common
  let end_miss = miss[length(miss) - 1]

  * a powered-down output floats at its preset, so one that has moved by the edge was awake before it
  meas tran out_edge find v(out) at=$&pd_fall >> wake.meas
  let moved = abs(out_edge - $start)
  if moved > 0.05 * $rail
    echo error: output moved $&moved V from its preset of $start V before pd_in fell
  else
    if end_miss < 0
      meas tran entry when miss=0 fall=last >> wake.meas
      let twake = (entry - pd_fall) * 1e6
      if twake > $slowest
        set slowest = "$&twake"
      end
      let count = $settled + 1
      set settled = "$&count"
    else
      echo error: output outside 1% of $common V at the end of the run from $start V
    end
  end
end

if $settled > 1
  let twake_us = $slowest
  print twake_us
end
.endc
