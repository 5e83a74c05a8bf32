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

cleanupTests
