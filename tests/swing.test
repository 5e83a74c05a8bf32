package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] bench_lib.tcl]

# gain of swing_curve.spice in dB
proc curve_db {v} {
    expr {20 * log10(3162.2776601684 / (1 + exp((0.6 - $v) / 0.05) + exp(($v - 4.3) / 0.08)))}
}

proc curve_edge {low high} {
    set rising [expr {[curve_db $high] > [curve_db $low]}]
    for {set i 0} {$i < 100} {incr i} {
        set v [expr {($low + $high) / 2}]
        if {([curve_db $v] >= 40) == $rising} {
            set high $v
        } else {
            set low $v
        }
    }
    return $v
}

test swing-curve {ends of the 40 dB range and the gain at 0.5 V and 4.5 V} -body {
    set run [bench_run swing-curve swing swing_curve.spice]
    list [near [reading $run vout_min] [curve_edge 0.2 2.5] 0.002] \
        [near [reading $run vout_max] [curve_edge 2.5 4.8] 0.002] \
        [near [reading $run gain_lo_db] [curve_db 0.5] 0.05] \
        [near [reading $run gain_hi_db] [curve_db 4.5] 0.05]
} -result {ok ok ok ok}

test swing-low-gain {34 dB everywhere: no range, gain still read at 0.5 V and 4.5 V} -body {
    set run [bench_run swing-low-gain swing swing_low_gain.spice]
    list [reading $run vout_min] [reading $run vout_max] \
        [near [reading $run gain_lo_db] [expr {20 * log10(50)}] 0.01] \
        [near [reading $run gain_hi_db] [expr {20 * log10(50)}] 0.01]
} -result {none none ok ok}

cleanupTests
