.option num_threads=1
* the first Newton run from the initial guess never converges on this netlist, so go straight to gmin stepping
.option noopiter
.control
* 10 points a decade, with GB and margin interpolated in log frequency
ac dec 10 1 1G

let gain = v(out) / (v(inp) - v(inn))
let gain_mag = db(gain)
let gain_phase = cph(gain) * 180 / pi
let phase_start = gain_phase[0]
let log_freq = log10(real(frequency))

* open-loop curve for the datasheet, in the run's folder
set wr_singlescale
set wr_vecnames
wrdata ac_curve.txt gain_mag gain_phase

* first fall through 0 dB
let count = length(gain_mag)
let index = 1
let found = 0
while index < count
  if gain_mag[index - 1] > 0 & gain_mag[index] <= 0
    let found = 1
    break
  end
  let index = index + 1
end

* an inverting amplifier holds the servo by positive feedback, so its margin means nothing
if abs(phase_start) >= 45
  echo error: open-loop phase at 1 Hz is $&phase_start degrees so the amplifier inverts
else
  if found < 1
    echo error: the open-loop gain never falls through 0 dB
  else
    * through the points on either side and the next one below, gain and phase read as quadratics in log
    * frequency, with the crossing found by inverse interpolation since the gain falls monotonically there
    let first = index - 1
    if index + 1 >= count
      let first = index - 2
    end
    let x0 = log_freq[first]
    let x1 = log_freq[first + 1]
    let x2 = log_freq[first + 2]
    let g0 = gain_mag[first]
    let g1 = gain_mag[first + 1]
    let g2 = gain_mag[first + 2]
    let p0 = gain_phase[first]
    let p1 = gain_phase[first + 1]
    let p2 = gain_phase[first + 2]
    let cross = x0 * g1 * g2 / ((g0 - g1) * (g0 - g2)) + x1 * g0 * g2 / ((g1 - g0) * (g1 - g2)) + x2 * g0 * g1 / ((g2 - g0) * (g2 - g1))
    let phase_gbw = p0 * (cross - x1) * (cross - x2) / ((x0 - x1) * (x0 - x2)) + p1 * (cross - x0) * (cross - x2) / ((x1 - x0) * (x1 - x2)) + p2 * (cross - x0) * (cross - x1) / ((x2 - x0) * (x2 - x1))
    let gbw_hz = 10 ^ cross
    let gain_db = gain_mag[0]
    let gain_vv = mag(gain[0])
    let gbw_mhz = gbw_hz / 1e6
    let pm_deg = 180 + phase_gbw
    print gain_db
    print gain_vv
    print gbw_mhz
    print pm_deg
  end
end
.endc
