.option num_threads=1
.control
* One run from the supplies' own ramps (the sources' waveforms):
*   0 to 10 us   vdd ramps from 0 V with vddl at 0 V
*   18 to 20 us  the ramp case: vddl absent since power-up
*   20 to 21 us  vddl ramps up with pd_lv low, so the amplifier wakes
*   33 to 35 us  the amplifier runs
*   35 to 36 us  vddl falls to 0 V
*   43 to 45 us  the loss case: vddl lost while the amplifier ran
* pd_lv stays at 0 V, so it equals vddl whenever vddl is absent.
tran 20n 45u 0 50n
let idd = (i(vibias) - i(vdd)) * 1e6
meas tran ramp_avg avg idd from=18u to=20u
meas tran run_avg avg idd from=33u to=35u
meas tran loss_avg avg idd from=43u to=45u

* a run whose amplifier never woke would say nothing of the loss of vddl
let idd_run_ma = run_avg / 1e3
print idd_run_ma
if idd_run_ma < 0.1
  echo error: the amplifier draws $&idd_run_ma mA before vddl falls and never woke
end
let idd_ramp_ua = ramp_avg
let idd_loss_ua = loss_avg
print idd_ramp_ua
print idd_loss_ua
let idd_seq_ua = max(idd_ramp_ua, idd_loss_ua)
print idd_seq_ua
.endc
