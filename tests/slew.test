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

cleanupTests
