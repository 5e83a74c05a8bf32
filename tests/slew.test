package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] bench_lib.tcl]

# slew.spice into the 10 pF load: current / cload
test slew-rise-faster {12 V/us up and 7 V/us down} -body {
    set run [bench_run slew-rise-faster slew slew.spice -param {rise_current 120u fall_current 70u}]
    list [near [reading $run sr_rise] 12.0 0.06] [near [reading $run sr_fall] 7.0 0.035]
} -result {ok ok}

test slew-fall-faster {7 V/us up and 12 V/us down} -body {
    set run [bench_run slew-fall-faster slew slew.spice -param {rise_current 70u fall_current 120u}]
    list [near [reading $run sr_rise] 7.0 0.035] [near [reading $run sr_fall] 12.0 0.06]
} -result {ok ok}

test slew-unsettled {a rise still under way at the falling edge gives no figure} -body {
    set run [bench_run slew-unsettled slew slew.spice -param {rise_current 5u fall_current 70u}]
    list [reading $run sr_rise] [reading $run sr_fall]
} -result {none none}

# the 2 V step must end 0.2 us before the falling edge, 1 us after the rising one: at least 2.5 V/us
test slew-just-settled {a rise at 2.7 V/us ends 60 ns before the plateau is read} -body {
    set run [bench_run slew-just-settled slew slew.spice -param {rise_current 27u fall_current 70u}]
    list [near [reading $run sr_rise] 2.7 0.0135] [near [reading $run sr_fall] 7.0 0.035]
} -result {ok ok}

test slew-just-unsettled {a rise at 2.3 V/us still under way when the plateau is read gives no figure} -body {
    set run [bench_run slew-just-unsettled slew slew.spice -param {rise_current 23u fall_current 70u}]
    list [reading $run sr_rise] [reading $run sr_fall]
} -result {none none}

cleanupTests
