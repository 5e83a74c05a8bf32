package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] bench_lib.tcl]

# what every bench deck must hold for signoff to run it at each corner
proc deck_rules {bench} {
    set body [bench_body $bench]
    set broken {}
    if {![regexp -line {^x\S+ vdd 0 \S+ \S+ out ibias pd fcamp$} $body]} {
        lappend broken "no fcamp instance on vdd 0 ... out ibias pd"
    }
    if {![regexp -line {^Vdd vdd 0 \{vdd\}$} $body]} {
        lappend broken "vdd not fed from {vdd}"
    }
    if {![regexp -line {^Cload out 0 \{cload\}} $body]} {
        lappend broken "no {cload} on out"
    }
    if {![regexp {\{ibias\}} $body]} {
        lappend broken "ibias not from {ibias}"
    }
    if {[regexp -nocase -line {^\s*\.(lib|include|temp)\s} $body]} {
        lappend broken "own models or temperature"
    }
    if {[regexp -nocase -line {^\s*\.param\s.*\m(vdd|cload|ibias|vcm)\s*=} $body]} {
        lappend broken "own corner parameters"
    }
    if {![regexp -line {^\.option num_threads=1$} $body]} {
        lappend broken "no num_threads=1"
    }
    if {$broken eq {}} {
        return ok
    }
    return $broken
}

foreach bench {ac slew swing supply wake offset rejection noise fpbw} {
    test deck-$bench "$bench deck leaves models, corner and fcamp to signoff" -body {
        deck_rules $bench
    } -result ok
}

cleanupTests
