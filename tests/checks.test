package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set runner [file join $root design fcamp checks run.tcl]
set cases [file join $root tests cases checks]

proc checks_run {args} {
    global runner
    set status 0
    if {[catch {exec tclsh $runner {*}$args 2>@1} output]} {
        set status [lindex $::errorCode 2]
    }
    return [list $status $output]
}

test checks-1 {a deck that prints a figure passes and shows it} -body {
    lassign [checks_run -netlist $cases/empty.spice $cases/divider.sp tt 27] status output
    list $status [regexp {tt 27: ratio = 0\.333} $output]
} -result {0 1}

test checks-2 {a deck that prints no figure fails} -body {
    lindex [checks_run -netlist $cases/empty.spice $cases/silent.sp tt 27] 0
} -result 1

test checks-3 {a figure that could not be computed fails} -body {
    lindex [checks_run -netlist $cases/empty.spice $cases/broken.sp tt 27] 0
} -result 1

test checks-4 {a missing netlist fails before any run} -body {
    lassign [checks_run -netlist $cases/none.spice $cases/divider.sp tt 27] status output
    list $status [string match {*missing*none.spice*} $output]
} -result {2 1}

test checks-5 {a missing deck fails} -body {
    lindex [checks_run -netlist $cases/empty.spice nosuchdeck tt 27] 0
} -result 2

test checks-6 {a corner without its temperature is a usage error} -body {
    lindex [checks_run -netlist $cases/empty.spice $cases/divider.sp tt] 0
} -result 2

# gain against output level on a model of known gain
proc curve_db {v} {
    expr {20 * log10(3162.2776601684 / (1 + exp((0.6 - $v) / 0.05) + exp(($v - 4.3) / 0.08)))}
}

test checks-gainout-curve {gainout reads the model's gain at every level from 0.5 V to 4.5 V} -body {
    lassign [checks_run -netlist $cases/gain_curve.spice gainout tt 27] status output
    set levels [regexp -all -inline {out ([0-9.]+): gain_db} $output]
    set readings {}
    foreach level {1 2.5 4} {
        regexp "out $level: gain_db = (\\S+)" $output -> gain
        lappend readings [expr {abs($gain - [curve_db $level]) < 0.01}]
    }
    list $status [expr {[llength $levels] / 2}] $readings
} -result {0 17 {1 1 1}}

test checks-gainout-clamp {an output that cannot reach 4.0 V fails the run} -body {
    lindex [checks_run -netlist $cases/gain_clamp.spice gainout tt 27] 0
} -result 1

test checks-protect {protect reads each drop from its own pair of nodes} -body {
    lassign [checks_run -netlist $cases/protect_nodes.spice protect tt 27] status output
    regexp {vdd 5 out 4.5: m9p_vds = (\S+) m9_vds = (\S+) m7p_vsd = (\S+) m7_vsd = (\S+) m8p_vds = (\S+)} \
        $output -> m9p m9 m7p m7 m8p
    list $status [format "%.2f %.2f %.2f %.2f %.2f" $m9p $m9 $m7p $m7 $m8p]
} -result {0 {2.50 1.80 -0.40 0.65 0.03}}

cleanupTests
