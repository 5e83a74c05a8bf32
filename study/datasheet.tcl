#!/usr/bin/env tclsh
# the typical table of fcamp's datasheet from the runs of make datasheet-typical, and the spread at
# the other corners run beside it
# usage: tclsh study/datasheet.tcl TYPICAL_DIR ?CORNER_DIR ...?

source [file join [file dirname [info script]] crossings.tcl]

namespace eval datasheet {
    # row, parameter, conditions
    variable rows {
        cmrr_dc {CMRR} {1 Hz}
        cmrr_100k {CMRR} {100 kHz}
        psrr_dc {PSRR (vdd)} {1 Hz}
        psrr_100k {PSRR (vdd)} {100 kHz}
        noise_1k {input noise density} {1 kHz}
        noise_100k {input noise density} {100 kHz}
        noise_1meg {input noise density} {1 MHz}
        noise_rms {input noise} {1 Hz to 1 MHz}
        fpbw {full-power bandwidth} {1 V sine about vcm, at most 1% distortion}
    }
}

proc datasheet::names {} {
    variable rows
    lmap {row parameter conditions} $rows {set row}
}

proc datasheet::fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

# the corner of a run and its value and unit of each row, from the run's values.csv
proc datasheet::run {dir} {
    variable rows
    set path [file join $dir spec values.csv]
    set corner ""
    set found [dict create]
    foreach fields [crossings::values $path] {
        lassign $fields row where value unit netlist
        if {$row ni [names]} {
            continue
        }
        if {[llength $where] != 1} {
            error "$path: $row at $where, not at the corner's own settings"
        }
        if {$corner eq ""} {
            set corner $where
        } elseif {$where ne $corner} {
            error "$path: $row at $where, others at $corner"
        }
        if {$netlist ne "layout"} {
            error "$path: $row on the $netlist netlist, not the extracted layout"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$path: $row has no number: $value"
        }
        if {[dict exists $found $row]} {
            error "$path: $row twice"
        }
        dict set found $row [list $value $unit]
    }
    foreach row [names] {
        if {![dict exists $found $row]} {
            error "$path: no value of $row"
        }
    }
    return [list $corner $found]
}

proc datasheet::report {dirs} {
    variable rows
    set runs [lmap dir $dirs {run $dir}]
    lassign [lindex $runs 0] typical values
    if {$typical ne "tt"} {
        error "the first run is at $typical, not tt"
    }

    set lines {}
    foreach {row parameter conditions} $rows {
        lassign [dict get $values $row] value unit
        lappend lines [list $parameter $conditions [crossings::number $value] $unit]
    }
    set text "Typical figures at tt (5.0 V, 27 C, a load of 10 pF, 10 uA into ibias and vcm = 2.5 V)\n"
    append text "on the extracted layout, from ``signoff sim study/datasheet.toml rejection noise fpbw --corner tt``."
    set tables [list $text [crossings::table {Parameter Conditions Typical Unit} $lines]]

    if {[llength $runs] > 1} {
        set header {Parameter Conditions}
        foreach run $runs {
            lappend header [lindex $run 0]
        }
        lappend header Unit
        set lines {}
        foreach {row parameter conditions} $rows {
            set line [list $parameter $conditions]
            foreach run $runs {
                lappend line [crossings::number [lindex [dict get [lindex $run 1] $row] 0]]
            }
            lappend line [lindex [dict get $values $row] 1]
            lappend lines $line
        }
        set corners [lmap run [lrange $runs 1 end] {lindex $run 0}]
        lappend tables "The same runs at [join $corners { and }] show how far the figures move at the extreme corners." \
            [crossings::table $header $lines]
    }
    return $tables
}

proc datasheet::main {argv} {
    if {![llength $argv]} {
        fail "usage: tclsh study/datasheet.tcl TYPICAL_DIR ?CORNER_DIR ...?"
    }
    if {[catch {report $argv} tables]} {
        fail $tables
    }
    puts [join $tables "\n\n"]
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet.tcl"} {
    datasheet::main $argv
}
