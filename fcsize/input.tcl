namespace eval fcsize {
    # required keys of a specification, with their units
    variable spec_keys {
        vdd           V
        vss           V
        cl            F
        slew          V/s
        gb            Hz
        vout_max      V
        vout_min      V
        vin_max       V
        vin_min       V
        gain_min      V/V
        pdiss_max     W
        current_ratio 1
        l_input       m
        l_tail        m
        l_source_p    m
        l_cascode_p   m
        l_cascode_n   m
        l_source_n    m
    }

    # optional targets, each with its limit and the side it may move to
    variable target_keys {
        slew_target     slew     above
        gb_target       gb       above
        vout_max_target vout_max above
        vout_min_target vout_min below
        vin_max_target  vin_max  above
        vin_min_target  vin_min  below
    }

    variable positive_keys {
        cl slew gb gain_min pdiss_max current_ratio
        l_input l_tail l_source_p l_cascode_p l_cascode_n l_source_n
    }

    variable process_keys {kp_n kp_p vt_n vt_p lambda_n lambda_p}
}

proc fcsize::fail {message} {
    return -code error -errorcode FCSIZE $message
}

# a new file in place of the old, whole or not at all
proc fcsize::replace_file {path text} {
    set temporary $path.tmp[pid]
    if {[catch {open $temporary w} channel]} {
        fail "$path: cannot be written"
    }
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

proc fcsize::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc fcsize::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {inf|nan} $value]}
}

proc fcsize::read_text {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        fail "$path: cannot be read"
    }
    set text [read $channel]
    close $channel
    return $text
}

# "key value" lines, or "set key value" with lead = set; returns key -> value
proc fcsize::parse_pairs {text source keys {lead {}}} {
    set pairs [dict create]
    set lines [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        set line [string trimright $line {; }]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set expected [expr {$lead eq "" ? 2 : 3}]
        if {[llength $words] != $expected || ($lead ne "" && [lindex $words 0] ne $lead)} {
            fail "$source:$number: expected '[string trim "$lead key value"]', read '$line'"
        }
        lassign [lrange $words end-1 end] key value
        if {$key ni $keys} {
            fail "$source:$number: unknown key $key"
        }
        if {[dict exists $lines $key]} {
            fail "$source:$number: key $key given twice, first on line [dict get $lines $key]"
        }
        if {![is_number $value]} {
            fail "$source:$number: $key: '$value' is not a number"
        }
        dict set lines $key $number
        # scan reads leading zeros as decimal, where expr would read octal
        scan $value %g parsed
        dict set pairs $key $parsed
    }
    if {[dict size $pairs] == 0} {
        fail "$source: no keys"
    }
    return $pairs
}

proc fcsize::missing {pairs keys source} {
    set absent {}
    foreach key $keys {
        if {![dict exists $pairs $key]} {
            lappend absent $key
        }
    }
    if {[llength $absent]} {
        fail "$source: missing key [join $absent {, }]"
    }
}

proc fcsize::target_names {} {
    variable target_keys
    set names {}
    foreach {target limit side} $target_keys {
        lappend names $target
    }
    return $names
}

proc fcsize::parse_spec {text source} {
    variable spec_keys
    variable sky130_spec_keys
    set required [dict keys $spec_keys]
    set optional [concat [target_names] [dict keys $sky130_spec_keys]]
    set spec [parse_pairs $text $source [concat $required $optional]]
    missing $spec $required $source
    if {[catch {check_spec $spec} message]} {
        fail "$source: $message"
    }
    return $spec
}

proc fcsize::read_spec {path} {
    parse_spec [read_text $path] $path
}

# the textbook's six constants, or the extracted set of the sky130 mode
proc fcsize::parse_process {text source} {
    variable process_keys
    set keys [sky130_process_keys]
    set process [parse_pairs $text $source $keys set]
    if {[dict size $process] > [llength $process_keys]} {
        missing $process $keys $source
    } else {
        missing $process $process_keys $source
    }
    if {[catch {check_process $process} message]} {
        fail "$source: $message"
    }
    return $process
}

# a name under process/, or a path
proc fcsize::read_process {name} {
    variable home
    set path $name
    if {[file tail $name] eq $name && [file extension $name] eq ""} {
        set path [file join [file dirname $home] process $name.tcl]
        if {![file isfile $path]} {
            fail "process $name: no file process/$name.tcl"
        }
    }
    parse_process [read_text $path] $path
}

proc fcsize::check_spec {spec} {
    variable spec_keys
    variable target_keys
    variable positive_keys
    foreach key [concat [dict keys $spec_keys] [target_names]] {
        if {[dict exists $spec $key] && ![finite [dict get $spec $key]]} {
            fail "$key: [dict get $spec $key] is not a finite number"
        }
    }
    foreach key $positive_keys {
        if {[dict get $spec $key] <= 0} {
            fail "$key: must be above zero, read [format %g [dict get $spec $key]]"
        }
    }
    foreach {high low} {vdd vss vout_max vout_min vin_max vin_min} {
        if {[dict get $spec $high] <= [dict get $spec $low]} {
            fail [format "%s: must be above %s, read %g against %g" $high $low \
                [dict get $spec $high] [dict get $spec $low]]
        }
    }
    foreach {target limit side} $target_keys {
        if {![dict exists $spec $target]} {
            continue
        }
        set value [dict get $spec $target]
        set bound [dict get $spec $limit]
        if {$side eq "above" && $value < $bound} {
            fail "$target: must be at least $limit ([format %.10g $bound]), read [format %.10g $value]"
        }
        if {$side eq "below" && $value > $bound} {
            fail "$target: must be at most $limit ([format %.10g $bound]), read [format %.10g $value]"
        }
    }
}

proc fcsize::check_process {process} {
    dict for {key value} $process {
        if {![finite $value] || $value <= 0} {
            fail "process constant $key: must be a finite number above zero, read [format %g $value]"
        }
    }
}

# the design value of a limit: its target where one is given
proc fcsize::target {spec limit} {
    if {[dict exists $spec ${limit}_target]} {
        return [dict get $spec ${limit}_target]
    }
    return [dict get $spec $limit]
}

# extracted constants of each corner, extracted first where the file is missing
proc fcsize::read_sky130 {folder args} {
    variable home
    if {$folder eq ""} {
        set folder [file join [file dirname $home] build process]
    }
    set corners [dict create]
    foreach corner $args {
        set path [file join $folder sky130_$corner.tcl]
        if {![file isfile $path]} {
            extract::command [list --corner $corner --out $folder]
        }
        set constants [parse_process [read_text $path] $path]
        if {![is_sky130 $constants]} {
            fail "$path: not an extracted set of constants"
        }
        dict set corners $corner $constants
    }
    return $corners
}
