* open-loop gain of fcamp against output level, the output held by an L-C servo
.include NETLIST
.option num_threads=1
vdd vdd 0 5
iib 0 ibias 10u
vpd pd 0 0
vinp inp 0 2.5
vdrive drive 0 0 ac 1
lservo out sense 1g
cservo sense drive 1g
vshift sense inn 0
cload out 0 10p
x1 vdd 0 inp inn out ibias pd fcamp
.control
let target = 0.5
while target < 4.501
  let shift = target - 2.5
  alter vshift dc = $&shift

  * a level the servo cannot reach fails the run
  op
  let level = v(out)
  if abs(level - target) > 0.01
    echo "out $&target: not reached, output at $&level V"
    quit 1
  end

  ac lin 1 1 1
  let gain = db(v(out) / (v(inp) - v(inn)))
  echo "out $&target: gain_db = $&gain"
  let target = target + 0.25
end
.endc
.end
