package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] bench_lib.tcl]

test offset-positive {+1.7 mV} -body {
    set run [bench_run offset-positive offset offset.spice -param {offset_mv 1.7}]
    near [reading $run vos_mv] 1.7 0.001
} -result ok

test offset-negative {-2.3 mV} -body {
    set run [bench_run offset-negative offset offset.spice -param {offset_mv -2.3}]
    near [reading $run vos_mv] -2.3 0.001
} -result ok

cleanupTests
