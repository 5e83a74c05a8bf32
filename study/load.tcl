#!/usr/bin/env tclsh
# phase margin against load from the runs of make crossings, and the least load for a margin
# usage: tclsh study/load.tcl ?-row pm? ?-margin 60? ?-loads 1e-12,2e-12,...? DIR ...

source [file join [file dirname [info script]] crossings.tcl]

namespace eval load {}

proc load::fail {message} {
    puts stderr "load: $message"
    exit 1
}

# the margin against load of each corner: a dict of corner to a list of {cload value}, by load
proc load::read {dirs row} {
    set curves [dict create]
    foreach dir $dirs {
        set path [file join $dir spec values.csv]
        foreach fields [crossings::values $path] {
            lassign $fields name where value
            if {$name ne $row} {
                continue
            }
            if {![regexp {^(\S+) .*\mcload=(\S+)} $where -> corner cload]} {
                error "$path: $row at '$where' has no load"
            }
            if {![string is double -strict $cload] || ![string is double -strict $value]} {
                error "$path: $row at '$where': '$value' at a load of '$cload'"
            }
            if {[dict exists $curves $corner]} {
                foreach point [dict get $curves $corner] {
                    if {[lindex $point 0] == $cload} {
                        error "$path: $row at $corner has two values at a load of $cload"
                    }
                }
            }
            dict lappend curves $corner [list [expr {double($cload)}] [expr {double($value)}]]
        }
    }
    if {[dict size $curves] == 0} {
        error "no values of $row in [join $dirs {, }]"
    }
    dict for {corner points} $curves {
        if {[llength $points] < 2} {
            error "$corner: $row at only one load"
        }
        dict set curves $corner [lsort -real -index 0 $points]
    }
    return $curves
}

# every corner at exactly the loads of the grid
proc load::check {curves grid} {
    set wanted [lsort -real [lmap load $grid {expr {double($load)}}]]
    dict for {corner points} $curves {
        set loads [lmap point $points {lindex $point 0}]
        if {$loads != $wanted} {
            error "$corner: $loads, not the grid $wanted"
        }
    }
}

# the least load of a curve for the margin: {load how}, how being "line", "grid" when the
# smallest load of the grid keeps it already, or "none" when the largest does not
proc load::least {points margin} {
    set first [llength $points]
    for {set index [expr {[llength $points] - 1}]} {$index >= 0} {incr index -1} {
        if {[lindex $points $index 1] < $margin} {
            break
        }
        set first $index
    }
    if {$first == [llength $points]} {
        return [list "" none]
    }
    if {$first == 0} {
        return [list [lindex $points 0 0] grid]
    }
    lassign [lindex $points [expr {$first - 1}]] low_load low_value
    lassign [lindex $points $first] high_load high_value
    set load [expr {$low_load + ($margin - $low_value) * ($high_load - $low_load) / ($high_value - $low_value)}]
    return [list $load line]
}

proc load::main {argv} {
    set grid ""
    set row pm
    set margin 60
    set dirs {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -row {set argv [lassign $argv row]}
            -margin {set argv [lassign $argv margin]}
            -loads {set argv [lassign $argv grid]}
            default {lappend dirs $word}
        }
    }
    if {[llength $dirs] == 0 || ![string is double -strict $margin]} {
        fail "usage: tclsh study/load.tcl ?-row pm? ?-margin 60? ?-loads 1e-12,2e-12,...? DIR ..."
    }
    if {[catch {read $dirs $row} curves]} {
        fail $curves
    }
    if {$grid ne ""} {
        if {[catch {check $curves [split $grid ,]} message]} {
            fail $message
        }
    }
    set loads {}
    dict for {corner points} $curves {
        foreach point $points {
            set key [format %.3g [expr {[lindex $point 0] * 1e12}]]
            if {$key ni $loads} {
                lappend loads $key
            }
        }
    }
    set loads [lsort -real $loads]
    set header [list corner]
    foreach key $loads {
        lappend header "$key pF"
    }
    lappend header "least load for [format %g $margin]"
    set lines {}
    dict for {corner points} $curves {
        set line [list $corner]
        foreach key $loads {
            set cell "-"
            foreach point $points {
                if {[format %.3g [expr {[lindex $point 0] * 1e12}]] eq $key} {
                    set cell [format %.1f [lindex $point 1]]
                }
            }
            lappend line $cell
        }
        lassign [least $points $margin] load how
        switch -- $how {
            none {lappend line "over [lindex $loads end] pF"}
            grid {lappend line "[lindex $loads 0] pF or less"}
            line {lappend line "[format %.2f [expr {$load * 1e12}]] pF"}
        }
        lappend lines $line
    }
    puts [crossings::table $header $lines]
}

if {[info exists argv0] && [file tail $argv0] eq "load.tcl"} {
    load::main $argv
}
