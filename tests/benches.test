package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] bench_lib.tcl]

# what every bench deck must hold for signoff to run it at each corner
proc deck_rules {bench {cell fcamp}} {
    set body [bench_body $bench]
    set broken {}
    set instance [dict get {
        fcamp {^x\S+ vdd 0 \S+ \S+ out ibias \S+ fcamp$}
        fcamp_ls {^x\S+ vdd 0 vddl \S+ \S+ out ibias \S+ fcamp_ls$}
    } $cell]
    if {![regexp -line $instance $body]} {
        lappend broken "no $cell instance on its pins"
    }
    if {![regexp -line {^Vdd vdd 0 (\{vdd\}|pwl\(.*\{vdd\}\))$} $body]} {
        lappend broken "vdd not fed from {vdd}"
    }
    if {$cell eq "fcamp_ls" && ![regexp -line {^Vddl vddl 0 (\{vddl\}|pwl\(.*\{vddl\}.*\))$} $body]} {
        lappend broken "vddl not fed from {vddl}"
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
    if {[regexp -nocase -line {^\s*\.param\s.*\m(vdd|vddl|cload|ibias|vcm)\s*=} $body]} {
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

foreach bench {ls_ac ls_slew ls_supply ls_wake ls_seq} {
    test deck-$bench "$bench deck leaves models, corner and fcamp_ls to signoff" -body {
        deck_rules $bench fcamp_ls
    } -result ok
}

cleanupTests
