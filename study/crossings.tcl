#!/usr/bin/env tclsh
# judges the runs of make crossings against the rows of a configuration, and prints their tables
# usage: tclsh study/crossings.tcl CONFIG -benches "ac slew ..." -vdd "4.5 5.0 5.5" DIR ...
# the high end of the swing moves with the rail, so swing_high is judged against vdd - 0.5 V

package require csv

namespace eval crossings {
    # the columns of the crossing table: row, heading
    variable columns {
        gain {gain dB} gbw {GB MHz} pm {PM deg} slew_rise {SR+ V/us} slew_fall {SR- V/us}
        swing_low {out low V} swing_high {out high V} supply_current {IDD mA}
        pd_current {IDD pd uA} wakeup {wake us} gbw_cm_ends {GB ends MHz}
        cross_gain_out {gain out dB}
    }
}

proc crossings::fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

proc crossings::readfile {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the lines of a run's values.csv, each as its five fields
proc crossings::values {path} {
    set lines [split [string trim [readfile $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: no header row,where,value,unit,netlist"
    }
    set records {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: unparsed line: $line"
        }
        lappend records $fields
    }
    return $records
}

# the [[corner]] and [[spec]] tables of a configuration and the files it includes, as two lists
# of dicts; keys with a number, a string or a boolean are kept, others (inline tables, lists) not
proc crossings::config {path {seen {}}} {
    if {$path in $seen} {
        error "$path includes itself"
    }
    lappend seen $path
    set corners {}
    set specs {}
    set section ""
    set current {}
    set includes {}
    foreach line [concat [split [readfile $path] \n] {[[end]]}] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([a-z_.]+)\]\]?$} $line -> name]} {
            if {$section eq "corner"} {
                lappend corners $current
            } elseif {$section eq "spec"} {
                lappend specs $current
            }
            set section $name
            set current {}
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } elseif {$value in {true false} || [string is double -strict $value]} {
        } else {
            continue
        }
        if {$section eq "" && $key eq "include"} {
            lappend includes $value
        } else {
            dict set current $key $value
        }
    }
    foreach include $includes {
        lassign [config $include $seen] more_corners more_specs
        lappend corners {*}$more_corners
        lappend specs {*}$more_specs
    }
    return [list $corners $specs]
}

# a where of values.csv ("ss_hot vcm=1.5 vdd=4.5") as a dict with corner and each setting
proc crossings::where {text} {
    set words [split [string trim $text] " "]
    if {[llength $words] == 0 || [lindex $words 0] eq ""} {
        error "empty place"
    }
    set place [dict create corner [lindex $words 0]]
    foreach word [lrange $words 1 end] {
        if {![regexp {^([a-z_]+)=(\S+)$} $word -> key value]} {
            error "unparsed place: $text"
        }
        dict set place $key $value
    }
    return $place
}

# the limit of a row at a supply: {min value} or {max value}
proc crossings::limit {spec vdd} {
    set name [dict get $spec name]
    if {$name in {swing_high swing_high_mc}} {
        return [list min [expr {$vdd - 0.5}]]
    }
    if {[dict exists $spec min]} {
        return [list min [dict get $spec min]]
    }
    if {[dict exists $spec max]} {
        return [list max [dict get $spec max]]
    }
    error "row $name has no limit"
}

proc crossings::meets {limit value} {
    lassign $limit sense bound
    if {$sense eq "min"} {
        return [expr {$value >= $bound}]
    }
    return [expr {$value <= $bound}]
}

# the margin of a value to its limit, positive when met, so that the worst is the least
proc crossings::margin {limit value} {
    lassign $limit sense bound
    if {$sense eq "min"} {
        return [expr {$value - $bound}]
    }
    return [expr {$bound - $value}]
}

# every judged value: a list of dicts with row, corner, vdd, where, value, unit, limit, met, stretch
proc crossings::judge {config benches vdds dirs} {
    lassign [config $config] corners specs
    set supply [dict create]
    foreach corner $corners {
        if {![dict exists $corner name] || ![dict exists $corner vdd]} {
            error "a corner of $config has no name or vdd"
        }
        dict set supply [dict get $corner name] [dict get $corner vdd]
    }
    set rows [dict create]
    foreach spec $specs {
        if {![dict exists $spec name] || ![dict exists $spec figure]} {
            error "a row of $config has no name or figure"
        }
        if {[dict exists $spec samples] && [dict get $spec samples] > 0} {
            continue
        }
        set bench [lindex [split [dict get $spec figure] .] 0]
        if {$bench ni $benches} {
            continue
        }
        dict set rows [dict get $spec name] $spec
    }
    set judged {}
    set seen [dict create]
    foreach dir $dirs {
        set path [file join $dir spec values.csv]
        foreach fields [values $path] {
            lassign $fields row text value unit netlist
            if {![dict exists $rows $row]} {
                continue
            }
            if {![string is double -strict $value]} {
                error "$path: $row at $text: value '$value' is not a number"
            }
            if {$netlist ne "layout"} {
                error "$path: $row at $text was run on the $netlist, not the extracted layout"
            }
            set place [where $text]
            set corner [dict get $place corner]
            if {[dict exists $place vdd]} {
                set vdd [dict get $place vdd]
            } elseif {[dict exists $supply $corner]} {
                set vdd [dict get $supply $corner]
            } else {
                error "$path: corner $corner is not in $config"
            }
            set spec [dict get $rows $row]
            set limit [limit $spec $vdd]
            set found {}
            if {[dict exists $seen $corner $row]} {
                set found [dict get $seen $corner $row]
            }
            dict set seen $corner $row [lappend found [format %.2f $vdd]]
            lappend judged [dict create row $row corner $corner vdd [format %.1f $vdd] \
                where $text value $value unit $unit limit $limit met [meets $limit $value] \
                stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch]}]]
        }
    }

    # every row of every bench at every supply, at every corner that was run
    dict for {corner found} $seen {
        dict for {row spec} $rows {
            foreach vdd $vdds {
                set key [format %.2f $vdd]
                if {![dict exists $found $row] || $key ni [dict get $found $row]} {
                    error "$corner: no value of $row at vdd = $vdd"
                }
            }
        }
    }
    return $judged
}

proc crossings::number {value} {
    return [format %.4g $value]
}

proc crossings::bound {limit unit} {
    lassign $limit sense bound
    if {$sense eq "min"} {
        return "at least [number $bound] $unit"
    }
    return "at most [number $bound] $unit"
}

# an RST grid table from a header list and a list of rows
proc crossings::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            if {[string length $cell] > [lindex $widths $index]} {
                lset widths $index [string length $cell]
            }
            incr index
        }
    }
    set rule "+"
    set heading "+"
    foreach width $widths {
        append rule "[string repeat - [expr {$width + 2}]]+"
        append heading "[string repeat = [expr {$width + 2}]]+"
    }
    set lines [list $rule]
    foreach row [concat [list $header] $rows] {
        set line "|"
        set index 0
        foreach cell $row {
            append line " [format %-*s [lindex $widths $index] $cell] |"
            incr index
        }
        lappend lines $line [expr {[llength $lines] == 1 ? $heading : $rule}]
    }
    return [join $lines \n]
}

# the worst value of each row at each crossing (corner and supply), and of each row over all
proc crossings::report {judged} {
    variable columns
    set order {}
    set cells [dict create]
    set worst [dict create]
    foreach entry $judged {
        dict with entry {}
        set key [list $corner $vdd]
        if {$key ni $order} {
            lappend order $key
        }
        set score [margin $limit $value]
        if {![dict exists $cells $key $row] || $score < [lindex [dict get $cells $key $row] 0]} {
            dict set cells $key $row [list $score $value $met]
        }
        if {![dict exists $worst $row] || $score < [lindex [dict get $worst $row] 0]} {
            dict set worst $row [list $score $value $where $unit $limit $stretch]
        }
        dict lappend counts $row $met
        dict set stretched $row $stretch
    }
    set header {corner vdd}
    foreach {row heading} $columns {
        lappend header $heading
    }
    lappend header missed
    set lines {}
    foreach key $order {
        lassign $key corner vdd
        set line [list $corner $vdd]
        set missed {}
        foreach {row heading} $columns {
            if {![dict exists $cells $key $row]} {
                lappend line "-"
                continue
            }
            lassign [dict get $cells $key $row] score value met
            if {$met} {
                lappend line [number $value]
            } else {
                lappend line "[number $value] (x)"
                lappend missed $row
            }
        }
        dict for {row cell} [dict get $cells $key] {
            if {![dict exists $columns $row] && ![lindex $cell 2] && $row ni $missed} {
                lappend missed [expr {[dict get $stretched $row] ? "$row (stretch)" : $row}]
            }
        }
        lappend line [expr {[llength $missed] ? [join $missed ", "] : "none"}]
        lappend lines $line
    }
    set summary {}
    dict for {row best} $worst {
        lassign $best score value where unit limit stretch
        set count [llength [dict get $counts $row]]
        set misses [llength [lsearch -all [dict get $counts $row] 0]]
        set status [expr {$misses ? "missed at $misses of $count" : "met at $count"}]
        if {$stretch} {
            append status " (stretch)"
        }
        set text [expr {$row in {swing_high swing_high_mc} ? "at least vdd - 0.5 $unit" : [bound $limit $unit]}]
        lappend summary [list $row $text "[number $value] $unit" $where $status]
    }
    return [list [table $header $lines] \
        [table {row limit worst {where worst} status} $summary]]
}

proc crossings::main {argv} {
    set benches {}
    set vdds {}
    set dirs {}
    set config ""
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -benches {set argv [lassign $argv benches]}
            -vdd {set argv [lassign $argv vdds]}
            default {
                if {$config eq ""} {
                    set config $word
                } else {
                    lappend dirs $word
                }
            }
        }
    }
    if {$config eq "" || [llength $dirs] == 0 || [llength $benches] == 0 || [llength $vdds] == 0} {
        fail "usage: tclsh study/crossings.tcl CONFIG -benches \"ac ...\" -vdd \"4.5 ...\" DIR ..."
    }
    foreach vdd $vdds {
        if {![string is double -strict $vdd]} {
            fail "vdd '$vdd' is not a number"
        }
    }
    if {[catch {report [judge $config $benches $vdds $dirs]} tables]} {
        fail $tables
    }
    puts [lindex $tables 0]
    puts ""
    puts [lindex $tables 1]
}

if {[info exists argv0] && [file tail $argv0] eq "crossings.tcl"} {
    crossings::main $argv
}
