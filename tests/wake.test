package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] bench_lib.tcl]

# hand figures for a 10 pF load, delays in us and currents in uA
proc wake_from_low {delay rise} {
    expr {$delay + 2.5 * 0.99 / ($rise / 10.0)}
}
proc wake_from_high {delay fall} {
    expr {$delay + (5.0 - 2.5 * 1.01) / ($fall / 10.0)}
}

test wake-rise-faster {the run from 5 V is the slower} -body {
    set run [bench_run wake-rise-faster wake wake.spice \
        -param {wake_delay 2u rise_current 100u fall_current 40u}]
    near [reading $run twake_us] [wake_from_high 2.0 40] 0.02
} -result ok

test wake-fall-faster {the run from 0 V is the slower} -body {
    set run [bench_run wake-fall-faster wake wake.spice \
        -param {wake_delay 2u rise_current 40u fall_current 100u}]
    near [reading $run twake_us] [wake_from_low 2.0 40] 0.02
} -result ok

test wake-last-entry {an output that settles, leaves the band and comes back} -body {
    set run [bench_run wake-last-entry wake wake_glitch.spice \
        -param {wake_delay 1u glitch_start 2u glitch_end 3u rise_current 100u fall_current 40u}]
    near [reading $run twake_us] [expr {3.0 + (2.7 - 2.5 * 1.01) / 4.0}] 0.02
} -result ok

# the run ends at 7 us and pd falls at 1 us, so an output that enters the band after 6 us of wake-up is not read
test wake-late-entry {an output that enters the band 0.2 us before the end of the run} -body {
    set run [bench_run wake-late-entry wake wake.spice \
        -param {wake_delay 5.181u rise_current 100u fall_current 40u}]
    near [reading $run twake_us] [wake_from_high 5.181 40] 0.02
} -result ok

test wake-past-run {an output that enters the band 0.1 us after the end of the run gives no figure} -body {
    set run [bench_run wake-past-run wake wake.spice \
        -param {wake_delay 5.481u rise_current 100u fall_current 40u}]
    reading $run twake_us
} -result none

# the switch lets the output go at 0.5 us and pd falls at 1 us, so a leak of I moves it by
# I * 0.5 us / 10 pF before the edge; the bar is 5% of the 5 V rail, 0.25 V or 5 uA
test wake-leak-under {an output that drifts 0.24 V before pd falls still gives a figure} -body {
    set run [bench_run wake-leak-under wake wake_leak.spice \
        -param {wake_delay 2u rise_current 100u fall_current 40u leak_current 4.8u}]
    expr {[reading $run twake_us] ne "none"}
} -result 1

test wake-leak-past {an output that drifts 0.26 V before pd falls was awake, and gives no figure} -body {
    set run [bench_run wake-leak-past wake wake_leak.spice \
        -param {wake_delay 2u rise_current 100u fall_current 40u leak_current 5.2u}]
    list [reading $run twake_us] [regexp -line {^error: output moved} [dict get $run log]]
} -result {none 1}

test wake-never {an output that never wakes gives no figure} -body {
    set run [bench_run wake-never wake wake_never.spice]
    reading $run twake_us
} -result none

cleanupTests
