package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] bench_lib.tcl]

# unity-gain frequency and phase margin of a0 / ((1 + jf/f1)(1 + jf/f2))
proc two_pole {a0 f1 f2} {
    set low 1.0
    set high 1e12
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        if {$a0 / sqrt((1 + ($f / $f1) ** 2) * (1 + ($f / $f2) ** 2)) > 1} {
            set low $f
        } else {
            set high $f
        }
    }
    set margin [expr {180 - (atan($f / $f1) + atan($f / $f2)) * 180 / acos(-1)}]
    set gain [expr {$a0 / sqrt((1 + (1 / $f1) ** 2) * (1 + (1 / $f2) ** 2))}]
    return [list [expr {20 * log10($gain)}] $gain [expr {$f / 1e6}] $margin]
}

# twopole.spice has 5000 V/V and poles at 2 kHz and 20 MHz
lassign [two_pole 5000.0 2e3 20e6] gain_db gain_vv gbw_mhz pm_deg

test ac-two-pole {gain, GB and margin of a two-pole model} -body {
    set run [bench_run ac-two-pole ac twopole.spice]
    list [near [reading $run gain_db] $gain_db 0.01] \
        [near [reading $run gain_vv] $gain_vv 1] \
        [near [reading $run gbw_mhz] $gbw_mhz 0.01] \
        [near [reading $run pm_deg] $pm_deg 0.1]
} -result {ok ok ok ok}

test ac-drive-reversed {the figures do not depend on the sign of the drive} -body {
    set run [bench_run ac-drive-reversed ac twopole.spice -edit {{0 ac 1} {0 ac -1}}]
    list [near [reading $run gain_db] $gain_db 0.01] \
        [near [reading $run gbw_mhz] $gbw_mhz 0.01] \
        [near [reading $run pm_deg] $pm_deg 0.1]
} -result {ok ok ok}

test ac-inverting {an inverting model gives no margin} -body {
    set run [bench_run ac-inverting ac twopole_inverting.spice]
    list [reading $run pm_deg] [reading $run gbw_mhz] [reading $run gain_db]
} -result {none none none}

test ac-below-unity {no unity-gain crossing, so no GB and no margin} -body {
    set run [bench_run ac-below-unity ac below_unity.spice]
    list [reading $run gbw_mhz] [reading $run pm_deg]
} -result {none none}

test ac-garbled-vector {a missing vector fails the run} -body {
    set run [bench_run ac-garbled-vector ac twopole.spice \
        -edit {{log10(real(frequency))} {log10(real(frequencies))}}]
    list [reading $run gbw_mhz] [reading $run pm_deg]
} -result {none none}

test ac-garbled_output.txt {only well-formed numbers are read as figures} -body {
    set run [bench_log garbled_output.txt]
    list [reading $run gain_db] [reading $run gbw_mhz] [reading $run pm_deg] \
        [reading $run gain_vv] [reading $run slew_rise] [reading $run sr_rise]
} -result {7.397940e+01 none none none none none}

# a0 f1 of onepole.spice crosses 0 dB at a0 f1, with 90 degrees of margin; the sweep ends at 1 GHz
test ac-last-decade {a crossing at 900 MHz, between the last two points of the sweep} -body {
    set run [bench_run ac-last-decade ac onepole.spice -param {a0 1000 f1 900k}]
    list [near [reading $run gbw_mhz] 900.0 0.9] [near [reading $run pm_deg] 90.0 0.1]
} -result {ok ok}

test ac-past-sweep {a crossing at 1.1 GHz, past the end of the sweep, gives no GB and no margin} -body {
    set run [bench_run ac-past-sweep ac onepole.spice -param {a0 1000 f1 1.1meg}]
    list [reading $run gbw_mhz] [reading $run pm_deg]
} -result {none none}

cleanupTests
