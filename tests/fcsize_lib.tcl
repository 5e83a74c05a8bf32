set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases fcsize]
set scratch [file join $root build tests fcsize]
file mkdir $scratch
lappend auto_path $root
package require fcsize

set example_spec [fcsize::read_spec [file join $root specs example_6_5_3.spec]]
set textbook [fcsize::read_process textbook]

# status, standard output and standard error of bin/fcsize
proc fcsize_cli {args} {
    global root scratch
    set out [file join $scratch fcsize.out]
    set err [file join $scratch fcsize.err]
    set status 0
    if {[catch {exec tclsh [file join $root bin fcsize] {*}$args > $out 2> $err}]} {
        set status [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
    }
    set result [list $status [tcltest::viewFile $out] [tcltest::viewFile $err]]
    file delete $out $err
    return $result
}

# the example in design mode with some keys changed
proc sized {changes {carry {}}} {
    global example_spec textbook
    set spec $example_spec
    foreach {key value} $changes {
        dict set spec $key $value
    }
    fcsize::design $spec $textbook $carry
}

# the error that the change gives, or none
proc refusal {changes} {
    if {[catch {sized $changes} message options]} {
        if {[dict get $options -errorcode] ne "FCSIZE"} {
            return "internal error: $message"
        }
        return $message
    }
    return none
}

# the value printed on the report row whose figure is label
proc printed {text label} {
    foreach line [split $text \n] {
        if {[string trim [string range $line 34 57]] eq $label} {
            return [lindex [string range $line 60 end] 0]
        }
    }
    return none
}

proc fixed {value places} {
    format %.*f $places $value
}
