# reading a signoff run folder: spec/values.csv and the figures of spec/BENCH/PLACE/run.log
package require csv

namespace eval model {}

proc model::readfile {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# spec/values.csv as a dict of {row where} to value, every row run on the netlist given
proc model::values {path {netlist ""}} {
    set text [string map {\r ""} [readfile $path]]
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path:1: not the header row,where,value,unit,netlist"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path:$number: [llength $fields] fields in place of 5"
        }
        lassign $fields row where value unit run_on
        if {$netlist ne "" && $run_on ne $netlist} {
            error "$path:$number: $row at '$where' was run on the $run_on, not the $netlist"
        }
        if {![string is double -strict $value]} {
            error "$path:$number: value '$value' of $row is not a number"
        }
        # a 3sigma row gives the mean less and then plus three sigma under one where
        if {[dict exists $values [list $row $where]] && [string match *3sigma* $where]
                && ![dict exists $values [list $row "$where, plus"]]} {
            set where "$where, plus"
        }
        if {[dict exists $values [list $row $where]]} {
            error "$path:$number: $row at '$where' is given twice"
        }
        dict set values [list $row $where] $value
    }
    if {![dict size $values]} {
        error "$path holds no values"
    }
    return $values
}

proc model::row {values path row where} {
    if {![dict exists $values [list $row $where]]} {
        error "$path has no $row at '$where'"
    }
    return [dict get $values [list $row $where]]
}

# the figures that a bench printed as "name = number"; a name printed with anything else fails
proc model::figures {path} {
    set figures [dict create]
    set number 0
    foreach line [split [string map {\r ""} [readfile $path]] \n] {
        incr number
        if {![regexp {^([a-z][a-z0-9_]*) = (\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$path:$number: $name = '$value' is not a number"
        }
        if {[dict exists $figures $name] && [dict get $figures $name] != $value} {
            error "$path:$number: $name is printed twice with different values"
        }
        dict set figures $name $value
    }
    return $figures
}

# one figure of one run of a bench
proc model::figure {run bench place name} {
    set path [file join $run spec $bench $place run.log]
    set figures [figures $path]
    if {![dict exists $figures $name]} {
        error "$path prints no $name"
    }
    return [dict get $figures $name]
}

# a .param of the deck that signoff wrote for a run
proc model::param {run bench place name} {
    set path [file join $run spec $bench $place run.sp]
    if {![regexp -line "^\\.param $name=(\\S+)\\s*$" [readfile $path] -> value]
            || ![string is double -strict $value]} {
        error "$path sets no number $name"
    }
    return $value
}

# the one row NAME at "tt, sigma of N samples"
proc model::sigma {values path name} {
    set found {}
    dict for {key value} $values {
        if {[lindex $key 0] eq $name && [regexp {^tt, sigma of \d+ samples$} [lindex $key 1]]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "$path has [llength $found] rows $name at 'tt, sigma of N samples' in place of 1"
    }
    return [lindex $found 0]
}
