package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] bench_lib.tcl]

# shapes of swing_knees.spice: peak knee_low width_low headroom width_high
set curve {3162.2776601684 0.6 0.05 0.7 0.08}
set low_knee {3162.2776601684 1.1 0.1 0.7 0.08}
set high_knee {3162.2776601684 0.6 0.05 1.1 0.1}
set clamp {3162.2776601684 0.6 0.05 1.25 0.015}
set stops_short {3162.2776601684 0.6 0.05 1.13 0.01}
set reaches {3162.2776601684 0.6 0.05 1.12 0.01}
set between {3162.2776601684 0.8 0.05 0.9 0.05}

set gains {gain_lo_db gain_hi_db gain_1v0_db gain_1v5_db gain_vdd_1v5_db gain_vdd_1v0_db gain_out_db}

# gain in dB of swing_knees.spice, and of swing_curve.spice with $curve at 5 V
proc shape_db {shape vdd v} {
    lassign $shape peak knee_low width_low headroom width_high
    expr {20 * log10($peak / (1 + exp(($knee_low - $v) / $width_low)
        + exp(($v - $vdd + $headroom) / $width_high)))}
}

# output between low and high where the gain crosses 40 dB
proc shape_edge {shape vdd low high} {
    set rising [expr {[shape_db $shape $vdd $high] > [shape_db $shape $vdd $low]}]
    for {set i 0} {$i < 100} {incr i} {
        set v [expr {($low + $high) / 2}]
        if {([shape_db $shape $vdd $v] >= 40) == $rising} {
            set high $v
        } else {
            set low $v
        }
    }
    return $v
}

proc gain_expected {shape vdd figure} {
    if {$figure eq "gain_out_db"} {
        return [tcl::mathfunc::min {*}[lmap inner {gain_1v0_db gain_1v5_db gain_vdd_1v5_db gain_vdd_1v0_db} {
            gain_expected $shape $vdd $inner
        }]]
    }
    set levels [dict create gain_lo_db 0.5 gain_1v0_db 1.0 gain_1v5_db 1.5 \
        gain_vdd_1v5_db [expr {$vdd - 1.5}] gain_vdd_1v0_db [expr {$vdd - 1.0}] \
        gain_hi_db [expr {$vdd - 0.5}]]
    shape_db $shape $vdd [dict get $levels $figure]
}

proc gains_near {run shape vdd figures} {
    lmap figure $figures {
        near [reading $run $figure] [gain_expected $shape $vdd $figure] 0.05
    }
}

proc ends_near {run shape vdd} {
    set middle [expr {$vdd / 2}]
    list [near [reading $run vout_min] [shape_edge $shape $vdd 0.2 $middle] 0.002] \
        [near [reading $run vout_max] [shape_edge $shape $vdd $middle [expr {$vdd - 0.2}]] 0.002]
}

proc knees_run {name shape vdd} {
    lassign $shape peak knee_low width_low headroom width_high
    bench_run $name swing swing_knees.spice -param [list vdd $vdd peak $peak \
        knee_low $knee_low width_low $width_low headroom $headroom width_high $width_high]
}

test swing-curve {ends of the 40 dB range and the gain at every level at 5 V} -body {
    set run [bench_run swing-curve swing swing_curve.spice]
    concat [ends_near $run $curve 5.0] [gains_near $run $curve 5.0 $gains]
} -result {ok ok ok ok ok ok ok ok ok}

foreach vdd {4.5 5.5} {
    test swing-rail-$vdd "upper knee at vdd - 0.7 V: the upper end and levels move with a $vdd V rail" -body {
        set run [knees_run swing-rail-$vdd $curve $vdd]
        concat [ends_near $run $curve $vdd] [gains_near $run $curve $vdd $gains]
    } -result {ok ok ok ok ok ok ok ok ok}
}

# 40 dB falls at 0.63 V and 4.27 V, between the outer two levels of each side, so the search starts there;
# at 4.5 V the gain is 0 dB, and the output never gets there
test swing-between-levels {ends of the range between two levels, and the gain at every level the output reaches} -body {
    set run [knees_run swing-between-levels $between 5.0]
    concat [ends_near $run $between 5.0] [reading $run gain_hi_db] \
        [gains_near $run $between 5.0 {gain_lo_db gain_1v0_db gain_1v5_db gain_vdd_1v5_db gain_vdd_1v0_db gain_out_db}]
} -result {ok ok none ok ok ok ok ok ok}

test swing-param-replaces {a -param of a header name replaces its line} -body {
    knees_run swing-param-replaces $curve 4.5
    set file [open [file join $bench_root build tests swing-param-replaces deck.spice]]
    set deck [read $file]
    close $file
    regexp -all -inline -line {^\.param vdd=.*$} $deck
} -result {{.param vdd=4.5}}

# the knees sit on 1.0 V and vdd - 1.0 V, so a level missed by the sweep's grid reads low
test swing-least-low {gain_out_db is the gain at 1.0 V when the lower knee is the nearer, at 4.5 V} -body {
    set run [knees_run swing-least-low $low_knee 4.5]
    concat [gains_near $run $low_knee 4.5 {gain_1v0_db gain_vdd_1v0_db gain_out_db}] \
        [expr {[reading $run gain_out_db] eq [reading $run gain_1v0_db]}]
} -result {ok ok ok 1}

test swing-least-high {gain_out_db is the gain at vdd - 1.0 V when the upper knee is the nearer, at 5.5 V} -body {
    set run [knees_run swing-least-high $high_knee 5.5]
    concat [gains_near $run $high_knee 5.5 {gain_1v0_db gain_vdd_1v0_db gain_out_db}] \
        [expr {[reading $run gain_out_db] eq [reading $run gain_vdd_1v0_db]}]
} -result {ok ok ok 1}

# the output of $clamp stops at 3.93 V, that of $stops_short at 3.994 V and that of $reaches at 4.004 V
test swing-clamp {an output that stops near 3.9 V gives no gain at vdd - 1.0 V and above, and no gain_out_db} -body {
    set run [knees_run swing-clamp $clamp 5.0]
    concat [reading $run gain_vdd_1v0_db] [reading $run gain_hi_db] [reading $run gain_out_db] \
        [ends_near $run $clamp 5.0] \
        [gains_near $run $clamp 5.0 {gain_lo_db gain_1v0_db gain_1v5_db gain_vdd_1v5_db}]
} -result {none none none ok ok ok ok ok ok}

test swing-stops-short {an output that stops 6 mV below vdd - 1.0 V} -body {
    set run [knees_run swing-stops-short $stops_short 5.0]
    list [reading $run gain_vdd_1v0_db] [reading $run gain_out_db]
} -result {none none}

test swing-just-reaches {an output that reaches 4 mV past vdd - 1.0 V} -body {
    set run [knees_run swing-just-reaches $reaches 5.0]
    concat [gains_near $run $reaches 5.0 {gain_vdd_1v0_db gain_out_db}] [reading $run gain_hi_db]
} -result {ok ok none}

test swing-low-gain {34 dB everywhere: no range, every gain still read} -body {
    set run [bench_run swing-low-gain swing swing_low_gain.spice]
    concat [reading $run vout_min] [reading $run vout_max] \
        [lmap figure $gains {near [reading $run $figure] [expr {20 * log10(50)}] 0.01}]
} -result {none none ok ok ok ok ok ok ok}

# at a flat gain a the servo leaves the output at (a target + vcm) / (a + 1)
test swing-floor-above {101 V/V everywhere: the range runs to both ends of the sweep} -body {
    set run [knees_run swing-floor-above {101 -10 0.05 -10 0.05} 5.0]
    list [near [reading $run vout_min] [expr {(101 * 0.2 + 2.5) / 102}] 0.001] \
        [near [reading $run vout_max] [expr {(101 * 4.8 + 2.5) / 102}] 0.001] \
        [near [reading $run gain_out_db] [expr {20 * log10(101)}] 0.01]
} -result {ok ok ok}

test swing-floor-below {99 V/V everywhere: no range, gains still read} -body {
    set run [knees_run swing-floor-below {99 -10 0.05 -10 0.05} 5.0]
    list [reading $run vout_min] [reading $run vout_max] \
        [near [reading $run gain_out_db] [expr {20 * log10(99)}] 0.01]
} -result {none none ok}

test swing-missing-shape {a model without its .params fails the run} -body {
    set run [bench_run swing-missing-shape swing swing_knees.spice]
    list [dict get $run failed] [reading $run gain_lo_db]
} -result {1 none}

test swing-garbled-supply {a supply that is not a number fails the run} -body {
    set run [knees_run swing-garbled-supply $curve five]
    list [dict get $run failed] [reading $run gain_lo_db]
} -result {1 none}

cleanupTests
