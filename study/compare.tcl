#!/usr/bin/env tclsh
# usage: tclsh study/compare.tcl BEFORE.csv AFTER.csv
package require csv

# agreement bar of each unit, absolute in the unit or relative in percent
set bars {
    V      {absolute 0.002}
    dB     {absolute 0.2}
    V/V    {relative 2.3}
    MHz    {relative 0.5}
    V/us   {relative 0.5}
    mA     {relative 0.5}
    uA     {relative 0.5}
    mV     {relative 0.5}
    degree {absolute 0.3}
    us     {relative 2}
}

proc fail {message} {
    puts stderr "compare: $message"
    exit 1
}

proc load {path} {
    global bars
    if {![file isfile $path] || [catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail "$path is empty"
    }
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path:1: not the header row,where,value,unit,netlist"
    }

    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set at $path:$number
        # signoff quotes a where that holds a comma ("tt, 3sigma of 30 samples")
        set parts [csv::split $line]
        if {[llength $parts] != 5} {
            fail "$at: [llength $parts] fields in place of 5"
        }
        lassign $parts row where value unit
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            fail "$at: value '$value' is not a number"
        }
        if {![dict exists $bars $unit]} {
            fail "$at: unit '$unit' has no bar"
        }
        set key [list $row $where]

        # a 3sigma row gives the mean less and plus three sigma under one where, in that order
        if {[dict exists $values $key] && [string match *3sigma* $where]
                && ![dict exists $values [list $row "$where, plus"]]} {
            set key [list $row "$where, plus"]
        }
        if {[dict exists $values $key]} {
            fail "$at: $row at '$where' is also on line [dict get $values $key line]"
        }
        dict set values $key [dict create value [scan $value %g] text $value unit $unit line $number]
    }
    if {![dict size $values]} {
        fail "$path holds no values"
    }
    return $values
}

proc signed {number} {
    if {$number == 0} {
        return 0
    }
    return [format %+.3g $number]
}

# rst simple table, padded to the widest cell of each column
proc table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach cells $rows {
        set widths [lmap width $widths cell $cells {expr {max($width, [string length $cell])}}]
    }
    set border [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $border]
    foreach cells [linsert $rows 0 $header] {
        lappend lines [string trimright [join [lmap width $widths cell $cells {format %-*s $width $cell}] "  "]]
    }
    puts [join [linsert $lines 2 $border] \n]
    puts $border
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh study/compare.tcl BEFORE.csv AFTER.csv"
    exit 2
}
lassign $argv before_path after_path
set before [load $before_path]
set after [load $after_path]

# one unit per row over both files
set units [dict create]
foreach path [list $before_path $after_path] values [list $before $after] {
    dict for {key entry} $values {
        set row [lindex $key 0]
        set unit [dict get $entry unit]
        set at $path:[dict get $entry line]
        if {![dict exists $units $row]} {
            dict set units $row [list $unit $at]
        } elseif {[lindex [dict get $units $row] 0] ne $unit} {
            lassign [dict get $units $row] first first_at
            fail "$at: $row is in $unit, but in $first at $first_at"
        }
    }
}

# same rows and wheres in both
foreach path [list $before_path $after_path] values [list $before $after] \
        other [list $after_path $before_path] other_values [list $after $before] {
    dict for {key entry} $values {
        if {![dict exists $other_values $key]} {
            lassign $key row where
            fail "$other lacks $row at '$where', given on $path:[dict get $entry line]"
        }
    }
}

# differences
set compared 0
set moved 0
set corner_rows {}
set largest [dict create]
dict for {key entry} $before {
    lassign $key row where
    set unit [dict get $entry unit]
    lassign [dict get $bars $unit] kind bar
    set old [dict get $entry value]
    set new [dict get $after $key value]
    set difference [expr {$new - $old}]
    set relative ""
    set measure $difference
    if {$kind eq "relative"} {
        # a zero before value fails, because a percentage of it means nothing and an absolute figure has no bar to meet
        if {$old == 0} {
            fail "$before_path:[dict get $entry line]: $row at '$where' is 0, so its difference in percent is undefined"
        }
        set measure [expr {100.0 * $difference / abs($old)}]
        set relative [signed $measure]%
    }
    set past [expr {abs($measure) > $bar}]
    set status [expr {$past ? "moved" : ""}]
    incr compared
    incr moved $past

    if {[string first " sample " $where] < 0} {
        lappend corner_rows [list $row $where $unit [dict get $entry text] \
            [dict get $after $key text] [signed $difference] $relative $status]
    }

    if {![dict exists $largest $row]} {
        dict set largest $row [dict create count 0 measure $measure where $where]
    }
    dict update largest $row record {
        dict incr record count
        if {abs($measure) > abs([dict get $record measure])} {
            dict set record measure $measure
            dict set record where $where
        }
    }
}

set summary_rows {}
dict for {row record} $largest {
    set unit [lindex [dict get $units $row] 0]
    lassign [dict get $bars $unit] kind bar
    set measure [dict get $record measure]
    if {$kind eq "relative"} {
        set size [signed $measure]%
        set limit $bar%
    } else {
        set size "[signed $measure] $unit"
        set limit "$bar $unit"
    }
    lappend summary_rows [list $row $unit [dict get $record count] $size [dict get $record where] \
        $limit [expr {abs($measure) > $bar ? "moved" : ""}]]
}

if {[llength $corner_rows]} {
    table {row where unit before after difference relative status} $corner_rows
} else {
    puts "Every value is a mismatch sample."
}
puts ""
table {row unit values largest where bar status} $summary_rows
puts ""
puts "compared $compared values, $moved moved"
exit [expr {$moved > 0}]
