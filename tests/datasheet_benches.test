package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] bench_lib.tcl]

# rejection.spice: 5000 V/V with poles at 2 kHz and 20 MHz, and flat common-mode and supply gains
proc rejection_run {name common supply args} {
    bench_run $name rejection rejection.spice \
        -param [list common_gain $common supply_gain $supply input_gm 1m] {*}$args
}

proc rejection_db {gain frequency} {
    set differential [expr {5000 / sqrt((1 + ($frequency / 2e3) ** 2) * (1 + ($frequency / 20e6) ** 2))}]
    expr {20 * log10($differential / abs($gain))}
}

test rejection-known {CMRR and PSRR at 1 Hz and 100 kHz} -body {
    set run [rejection_run rejection-known 0.05 0.01]
    list [near [reading $run cmrr_dc_db] [rejection_db 0.05 1] 0.01] \
        [near [reading $run cmrr_100k_db] [rejection_db 0.05 1e5] 0.01] \
        [near [reading $run psrr_dc_db] [rejection_db 0.01 1] 0.01] \
        [near [reading $run psrr_100k_db] [rejection_db 0.01 1e5] 0.01]
} -result {ok ok ok ok}

test rejection-swapped {the common-mode and supply gains swapped swap the figures} -body {
    set run [rejection_run rejection-swapped 0.01 0.05]
    list [near [reading $run cmrr_dc_db] [rejection_db 0.01 1] 0.01] \
        [near [reading $run cmrr_100k_db] [rejection_db 0.01 1e5] 0.01] \
        [near [reading $run psrr_dc_db] [rejection_db 0.05 1] 0.01] \
        [near [reading $run psrr_100k_db] [rejection_db 0.05 1e5] 0.01]
} -result {ok ok ok ok}

test rejection-negative {gains of the opposite sign give the same figures} -body {
    set run [rejection_run rejection-negative -0.05 -0.01]
    list [near [reading $run cmrr_dc_db] [rejection_db 0.05 1] 0.01] \
        [near [reading $run psrr_100k_db] [rejection_db 0.01 1e5] 0.01]
} -result {ok ok}

# 1 mV/V of supply gain is 74 dB of PSRR, 2 mV/V is 68 dB
test rejection-factor-two {twice the supply gain is 6 dB less PSRR} -body {
    set once [rejection_run rejection-once 0.05 1e-3]
    set twice [rejection_run rejection-twice 0.05 2e-3]
    near [expr {[reading $once psrr_dc_db] - [reading $twice psrr_dc_db]}] [expr {20 * log10(2)}] 0.01
} -result ok

test rejection-no-common-gain {no common-mode gain gives no figure} -body {
    set run [rejection_run rejection-no-common-gain 0 0.01]
    list [reading $run cmrr_dc_db] [reading $run psrr_dc_db]
} -result {none none}

test rejection-no-supply-gain {no supply gain gives no figure} -body {
    set run [rejection_run rejection-no-supply-gain 0.05 0]
    list [reading $run cmrr_dc_db] [reading $run psrr_dc_db]
} -result {none none}

test rejection-inverting {an inverting model gives no figure} -body {
    set run [bench_run rejection-inverting rejection rejection.spice \
        -param {common_gain 0.05 supply_gain 0.01 input_gm -1m}]
    list [reading $run cmrr_dc_db] [reading $run psrr_100k_db]
} -result {none none}

test rejection-short-sweep {a sweep that stops at 10 kHz gives no figure} -body {
    set run [rejection_run rejection-short-sweep 0.05 0.01 -edit {{ac dec 1 1 100k} {ac dec 1 1 10k}}]
    list [reading $run cmrr_100k_db] [reading $run psrr_100k_db]
} -result {none none}

test rejection-garbled-vector {a missing vector fails the run} -body {
    set run [rejection_run rejection-garbled-vector 0.05 0.01 -edit {{ac1.diff_out} {ac1.diff_outs}}]
    list [reading $run cmrr_dc_db] [reading $run psrr_dc_db]
} -result {none none}

# noise.spice: the thermal noise of noise_resistance in series with inp, at the header's 27 C
proc resistor_noise {resistance} {
    expr {sqrt(4 * 1.380649e-23 * 300.15 * $resistance)}
}

test noise-resistor {spot noise and the total over 1 Hz to 1 MHz of 10 kOhm} -body {
    set run [bench_run noise-resistor noise noise.spice -param {noise_resistance 10k}]
    set density [expr {[resistor_noise 10e3] * 1e9}]
    list [near [reading $run noise_1k_nv] $density [expr {0.002 * $density}]] \
        [near [reading $run noise_100k_nv] $density [expr {0.002 * $density}]] \
        [near [reading $run noise_1meg_nv] $density [expr {0.002 * $density}]] \
        [near [reading $run noise_rms_uv] [expr {$density * 1e-3 * sqrt(1e6 - 1)}] [expr {0.002 * $density}]]
} -result {ok ok ok ok}

test noise-factor-two {four times the resistance is twice the noise} -body {
    set run [bench_run noise-factor-two noise noise.spice -param {noise_resistance 40k}]
    set density [expr {2 * [resistor_noise 10e3] * 1e9}]
    list [near [reading $run noise_1k_nv] $density [expr {0.002 * $density}]] \
        [near [reading $run noise_rms_uv] [expr {$density * 1e-3 * sqrt(1e6 - 1)}] [expr {0.002 * $density}]]
} -result {ok ok}

test noise-quiet-output {an output without noise gives no figure} -body {
    set run [bench_run noise-quiet-output noise noise.spice -param {noise_resistance 10k} \
        -edit {{noise v(out) vinp} {noise v(vdd) vinp}}]
    list [reading $run noise_1k_nv] [reading $run noise_rms_uv]
} -result {none none}

test noise-short-sweep {a sweep that stops at 100 kHz gives no figure} -body {
    set run [bench_run noise-short-sweep noise noise.spice -param {noise_resistance 10k} \
        -edit {{dec 20 1 1meg} {dec 20 1 100k}}]
    list [reading $run noise_100k_nv] [reading $run noise_rms_uv]
} -result {none none}

# distortion of a follower whose output current gm (in - out) is held within -fall and rise, over the
# second period of a 1 V sine sampled 200 times, as the bench measures it; rk4 with 1000 steps a period
proc follower_distortion {frequency gm rise fall load} {
    set steps 1000
    set step [expr {1.0 / $frequency / $steps}]
    set omega [expr {2 * acos(-1) * $frequency}]
    set output 0.0
    set samples {}
    for {set n 0} {$n < 2 * $steps} {incr n} {
        set time [expr {$n * $step}]
        if {$n >= $steps && $n % 5 == 0} {
            lappend samples $time $output
        }
        set k1 [follower_slope $time $output $omega $gm $rise $fall $load]
        set k2 [follower_slope [expr {$time + $step / 2}] [expr {$output + $step / 2 * $k1}] $omega $gm $rise $fall $load]
        set k3 [follower_slope [expr {$time + $step / 2}] [expr {$output + $step / 2 * $k2}] $omega $gm $rise $fall $load]
        set k4 [follower_slope [expr {$time + $step}] [expr {$output + $step * $k3}] $omega $gm $rise $fall $load]
        set output [expr {$output + $step / 6 * ($k1 + 2 * $k2 + 2 * $k3 + $k4)}]
    }

    set count [expr {[llength $samples] / 2}]
    set sum 0.0
    foreach {time value} $samples {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set in_phase 0.0
    set quadrature 0.0
    set power 0.0
    foreach {time value} $samples {
        set swing [expr {$value - $mean}]
        set in_phase [expr {$in_phase + $swing * sin($omega * $time)}]
        set quadrature [expr {$quadrature + $swing * cos($omega * $time)}]
        set power [expr {$power + $swing ** 2}]
    }
    set fundamental [expr {((2 * $in_phase / $count) ** 2 + (2 * $quadrature / $count) ** 2) / 2}]
    expr {sqrt(max($power / $count - $fundamental, 0) / $fundamental)}
}

proc follower_slope {time output omega gm rise fall load} {
    expr {min(max($gm * (sin($omega * $time) - $output), -$fall), $rise) / $load}
}

# where the distortion passes 1%, by bisection in log frequency from 0.1 MHz to 100 MHz
proc follower_fpbw_mhz {rise fall} {
    set low 1e5
    set high 1e8
    for {set i 0} {$i < 24} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[follower_distortion $middle 1e-3 $rise $fall 10e-12] > 0.01} {
            set high $middle
        } else {
            set low $middle
        }
    }
    expr {sqrt($low * $high) / 1e6}
}

# slew.spice: 1 mS into the 10 pF load, its current held within -fall_current and rise_current
test fpbw-slew-model {10 V/us both ways} -body {
    set run [bench_run fpbw-slew-model fpbw slew.spice -param {rise_current 100u fall_current 100u}]
    set expected [follower_fpbw_mhz 100e-6 100e-6]
    near [reading $run fpbw_mhz] $expected [expr {0.01 * $expected}]
} -result ok

test fpbw-rise-slower {10 V/us up and 15 V/us down} -body {
    set run [bench_run fpbw-rise-slower fpbw slew.spice -param {rise_current 100u fall_current 150u}]
    set expected [follower_fpbw_mhz 100e-6 150e-6]
    near [reading $run fpbw_mhz] $expected [expr {0.01 * $expected}]
} -result ok

test fpbw-fall-slower {15 V/us up and 10 V/us down} -body {
    set run [bench_run fpbw-fall-slower fpbw slew.spice -param {rise_current 150u fall_current 100u}]
    set expected [follower_fpbw_mhz 150e-6 100e-6]
    near [reading $run fpbw_mhz] $expected [expr {0.01 * $expected}]
} -result ok

# the sweep starts at 1 MHz, which 60 uA passes with less than 1% and 58 uA does not
test fpbw-just-inside {a full-power bandwidth just over the first frequency} -body {
    set expected [follower_fpbw_mhz 60e-6 60e-6]
    set run [bench_run fpbw-just-inside fpbw slew.spice -param {rise_current 60u fall_current 60u}]
    list [expr {$expected > 1.0 && $expected < 1.02}] \
        [near [reading $run fpbw_mhz] $expected [expr {0.01 * $expected}]]
} -result {1 ok}

test fpbw-just-past {a full-power bandwidth just under the first frequency gives no figure} -body {
    set expected [follower_fpbw_mhz 58e-6 58e-6]
    set run [bench_run fpbw-just-past fpbw slew.spice -param {rise_current 58u fall_current 58u}]
    list [expr {$expected < 1.0 && $expected > 0.98}] [reading $run fpbw_mhz]
} -result {1 none}

test fpbw-no-slew {a follower that never slews below 16 MHz gives no figure} -body {
    set run [bench_run fpbw-no-slew fpbw slew.spice -param {rise_current 1 fall_current 1}]
    reading $run fpbw_mhz
} -result none

test fpbw-garbled-vector {a missing vector fails the run} -body {
    set run [bench_run fpbw-garbled-vector fpbw slew.spice -param {rise_current 100u fall_current 100u} \
        -edit {{let wave = v(out)} {let wave = v(outs)}}]
    reading $run fpbw_mhz
} -result none

cleanupTests
