.option num_threads=1
* the first Newton run from the initial guess never converges on this netlist, so go straight to gmin stepping
.option noopiter
.control
* the output settles within 0.1 mV by 0.5 us after each edge, so each plateau is 1 us; steps of
* 50 ns would leave trapezoidal ringing on a tail that ends just before a plateau is read
tran 10n 2.2u 0 20n

* step response for the datasheet, in the run's folder
set wr_singlescale
set wr_vecnames
wrdata slew_curve.txt v(inp) v(out)

* plateaus just before each edge and at the end
meas tran in_low find v(inp) at=0.2u > slew.meas
meas tran in_high find v(inp) at=1.2u >> slew.meas
meas tran out_low find v(out) at=0.2u >> slew.meas
meas tran out_high find v(out) at=1.2u >> slew.meas
meas tran out_end find v(out) at=2.2u >> slew.meas
meas tran high_before find v(out) at=1u >> slew.meas
meas tran end_before find v(out) at=2u >> slew.meas

let in_step = in_high - in_low
let rise_step = out_high - out_low
let fall_step = out_high - out_end
let rise_20 = out_low + 0.2 * rise_step
let rise_80 = out_low + 0.8 * rise_step
let fall_20 = out_high - 0.2 * fall_step
let fall_80 = out_high - 0.8 * fall_step
meas tran t_rise_20 when v(out)=$&rise_20 rise=1 td=0.2u >> slew.meas
meas tran t_rise_80 when v(out)=$&rise_80 rise=1 td=0.2u >> slew.meas
meas tran t_fall_20 when v(out)=$&fall_20 fall=1 td=1.2u >> slew.meas
meas tran t_fall_80 when v(out)=$&fall_80 fall=1 td=1.2u >> slew.meas

* a step that has not settled by the next edge gives no slope
let drift_high = abs(out_high - high_before)
let drift_end = abs(out_end - end_before)
if drift_high < 2m & drift_end < 2m & rise_step > 0.9 * in_step & fall_step > 0.9 * in_step
  let sr_rise = 0.6 * rise_step / (t_rise_80 - t_rise_20) / 1e6
  let sr_fall = 0.6 * fall_step / (t_fall_80 - t_fall_20) / 1e6
  print sr_rise
  print sr_fall
else
  echo error: output not settled before an edge with drifts of $&drift_high V and $&drift_end V
end
.endc
