package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] bench_lib.tcl]

# awake, the 10 uA of ibias adds to the vdd current
test supply-known {0.4 mA awake and 0.3 uA in power-down} -body {
    set run [bench_run supply-known supply supply.spice -param {supply_on 0.4m supply_off 0.3u}]
    list [near [reading $run idd_ma] 0.41 0.0005] [near [reading $run idd_pd_ua] 0.3 0.001]
} -result {ok ok}

test supply-other {0.25 mA awake and 2 uA in power-down} -body {
    set run [bench_run supply-other supply supply.spice -param {supply_on 0.25m supply_off 2u}]
    list [near [reading $run idd_ma] 0.26 0.0005] [near [reading $run idd_pd_ua] 2.0 0.001]
} -result {ok ok}

cleanupTests
