package require tcltest
namespace import tcltest::*

# study/datasheet.tcl on the runs of tests/cases/datasheet and on edited copies of its tt run
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases datasheet]

proc datasheet {args} {
    global root
    set status 0
    if {[catch {exec tclsh [file join $root study datasheet.tcl] {*}$args 2>@1} output]} {
        set status [lindex $::errorCode 2]
    }
    return [list $status $output]
}

# a copy of the tt run with a string map on its values.csv
proc edited {name edits} {
    global root cases
    set channel [open [file join $cases tt spec values.csv]]
    set text [read $channel]
    close $channel
    set dir [file join $root build tests datasheet-$name]
    file delete -force $dir
    file mkdir [file join $dir spec]
    set channel [open [file join $dir spec values.csv] w]
    puts -nonewline $channel [string map $edits $text]
    close $channel
    return $dir
}

proc table_line {output parameter conditions} {
    foreach line [split $output \n] {
        if {[regexp "^\\| $parameter +\\| $conditions +\\|" $line]} {
            return [regsub -all {\s+} [string trim $line "| "] " "]
        }
    }
    return none
}

test datasheet-typical {the typical table holds every row at four figures} -body {
    lassign [datasheet $cases/tt] status output
    list $status [table_line $output CMRR {1 Hz}] [table_line $output {input noise} {1 Hz to 1 MHz}]
} -result {0 {CMRR | 1 Hz | 123.9 | dB} {input noise | 1 Hz to 1 MHz | 30.36 | uV}}

test datasheet-corners {a second run adds the spread table with its corner} -body {
    lassign [datasheet $cases/tt $cases/ss_hot] status output
    list $status [table_line $output CMRR {1 Hz}] [regexp {\| tt +\| ss_hot +\|} $output]
} -result {0 {CMRR | 1 Hz | 123.9 | dB} 1}

test datasheet-typical-first {tt then ss_hot gives tt's table, ss_hot then tt fails} -body {
    lassign [datasheet $cases/tt $cases/ss_hot] status first
    lassign [datasheet $cases/ss_hot $cases/tt] status second
    list [lindex [split [table_line $first CMRR {1 Hz}] |] 2] $status
} -result {{ 123.9 } 1}

test datasheet-missing-row {a run without a row fails} -body {
    datasheet [edited missing-row {{fpbw,tt,2.2,MHz,layout} {}}]
} -result {1 {*no value of fpbw*}} -match glob

test datasheet-garbled-value {a value that is no number fails} -body {
    lindex [datasheet [edited garbled-value {30.361950393 nan}]] 0
} -result 1

test datasheet-schematic {a row from the schematic fails} -body {
    datasheet [edited schematic {{fpbw,tt,2.2,MHz,layout} {fpbw,tt,2.2,MHz,schematic}}]
} -result {1 {*fpbw on the schematic netlist*}} -match glob

test datasheet-settings {a row at other settings than the corner's fails} -body {
    datasheet [edited settings {{fpbw,tt,2.2} {fpbw,tt vdd=4.5,2.2}}]
} -result {1 {*fpbw at tt vdd=4.5*}} -match glob

test datasheet-twice {a row given twice fails} -body {
    datasheet [edited twice {{fpbw,tt,2.2,MHz,layout} "fpbw,tt,2.2,MHz,layout\nfpbw,tt,2.3,MHz,layout"}]
} -result {1 {*fpbw twice*}} -match glob

test datasheet-unparsed {a line with too few fields fails} -body {
    datasheet [edited unparsed {{fpbw,tt,2.2,MHz,layout} {fpbw,tt,2.2}}]
} -result {1 {*unparsed line*}} -match glob

test datasheet-no-run {a folder without values.csv fails} -body {
    lindex [datasheet [file join $cases none]] 0
} -result 1

cleanupTests
