* drops across the protection cascodes and the devices they shield, the output held by a servo
.include NETLIST
.option num_threads=1
vdd vdd 0 5
iib 0 ibias 10u
vpd pd 0 0
vinp inp 0 2.5
lservo out sense 1g
vshift sense inn 0
cload out 0 10p
x1 vdd 0 inp inn out ibias pd fcamp
.control
foreach supply 5 5.5
  alter vdd dc = $supply
  foreach target 0.5 1 2.5 4 4.5
    let shift = $target - 2.5
    alter vshift dc = $&shift
    op
    let m9p = v(out) - v(x1.mr)
    let m9 = v(x1.mr) - v(x1.sr)
    let m7p = v(x1.cr) - v(out)
    let m7 = v(x1.fr) - v(x1.cr)
    let m8p = v(x1.ol) - v(x1.mg)
    echo "vdd $supply out $target: m9p_vds = $&m9p m9_vds = $&m9 m7p_vsd = $&m7p m7_vsd = $&m7 m8p_vds = $&m8p"
  end
end
.endc
.end
