namespace eval fcsize::schematic {}

# end of the braced word that opens at index start, after xschem's backslash escapes
proc fcsize::schematic::brace_end {text start} {
    set depth 0
    set length [string length $text]
    for {set i $start} {$i < $length} {incr i} {
        switch -- [string index $text $i] {
            "\\" { incr i }
            "\{" { incr depth }
            "\}" {
                if {[incr depth -1] == 0} {
                    return $i
                }
            }
        }
    }
    return -1
}

# one {symbol first last line} for every instance record, first and last bounding its attributes;
# braced fields of every record are skipped whole, so a text line inside one is never read as a record
proc fcsize::schematic::instances {path text} {
    set found {}
    set position 0
    set line 1
    set length [string length $text]
    while {$position < $length} {
        set stop $position
        while {1} {
            set newline [string first \n $text $stop]
            set open [string first \{ $text $stop]
            if {$newline < 0} {
                set newline $length
            }
            if {$open < 0 || $open > $newline} {
                break
            }
            set close [brace_end $text $open]
            if {$close < 0} {
                fcsize::fail "$path:$line: braces are not closed"
            }
            set stop [expr {$close + 1}]
        }
        set record [string range $text $position [expr {$newline - 1}]]
        if {[string index $record 0] eq "C"} {
            if {![regexp -indices {\AC \{([^\{\}]*)\} +\S+ +\S+ +\S+ +\S+ +\{} $record whole symbol]} {
                fcsize::fail "$path:$line: instance record not understood"
            }
            set open [expr {$position + [lindex $whole 1]}]
            lappend found [list [string range $record {*}$symbol] [expr {$open + 1}] \
                [expr {[brace_end $text $open] - 1}] $line]
        }
        incr line [expr {[regexp -all \n $record] + 1}]
        set position [expr {$newline + 1}]
    }
    return $found
}

proc fcsize::schematic::check_size {name key value} {
    if {$key eq "nf"} {
        set good [expr {[string is digit -strict $value] && $value > 0}]
    } else {
        set good [expr {[fcsize::is_number $value] && $value > 0}]
    }
    if {!$good} {
        fcsize::fail "$name: $key = '$value' is not a size"
    }
}

# writes W, L and nf of every device in sizes (name -> {W L nf}) and nothing else;
# every device of the schematic must be sized, and the file is left as it was on any error
proc fcsize::schematic::write {path sizes} {
    if {[catch {open $path r} channel]} {
        fcsize::fail "$path: cannot be read"
    }
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel

    set edits {}
    set seen [dict create]
    foreach record [instances $path $text] {
        lassign $record symbol first last line
        if {![string match sky130_fd_pr/* $symbol]} {
            continue
        }
        set attributes [string range $text $first $last]
        if {![regexp {(?:^|\s)name=(\S+)} $attributes - name]} {
            fcsize::fail "$path:$line: device without a name"
        }
        if {[dict exists $seen $name]} {
            fcsize::fail "$path:$line: $name appears twice"
        }
        dict set seen $name $line
        if {![dict exists $sizes $name]} {
            fcsize::fail "$path: $name is in the schematic but is not sized"
        }
        set values [dict get $sizes $name]
        if {[llength $values] != 3} {
            fcsize::fail "$name: sized with '$values', not W, L and nf"
        }
        foreach key {W L nf} value $values {
            check_size $name $key $value
            set places [regexp -all -indices -inline "(?:^|\\s)$key=(\[^\\s\"\]+)(?=\\s|\$)" $attributes]
            set quoted [regexp "(?:^|\\s)$key=\"" $attributes]
            if {$quoted || [llength $places] != 2} {
                fcsize::fail "$path:$line: $name needs exactly one plain $key attribute"
            }
            lassign [lindex $places 1] start end
            lappend edits [list [expr {$first + $start}] [expr {$first + $end}] $value]
        }
    }
    dict for {name values} $sizes {
        if {![dict exists $seen $name]} {
            fcsize::fail "$path: $name is sized but is not in the schematic"
        }
    }

    # edits from the end of the file, so that earlier positions hold
    foreach edit [lsort -integer -decreasing -index 0 $edits] {
        lassign $edit start end value
        set text [string replace $text $start $end $value]
    }
    fcsize::replace_file $path $text
}
