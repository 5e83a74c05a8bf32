package require cmdline

namespace eval fcsize {
    variable usage {usage:
  fcsize example
  fcsize size SPEC --process NAME|FILE ?--out FILE? ?--schematic FILE? ?--constants FOLDER?
  fcsize extract ?--corner NAME? ?--limits FILE? ?--out FOLDER?
  fcsize verify SPEC --process sky130 --schematic FILE ?--constants FOLDER? ?--folder FOLDER?}
}

proc fcsize::example {} {
    variable home
    variable example_carry
    set top [file dirname $home]
    set spec [read_spec [file join $top specs example_6_5_3.spec]]
    set process [read_process textbook]
    return [design $spec $process $example_carry]
}

# sizes, one "device type W L" line each in metres, through a temporary file
proc fcsize::write_sizes {path result command} {
    set lines [list "# written by $command" "# device, type, W and L in metres"]
    dict for {device size} [dict get $result devices] {
        lappend lines [format "%-4s %s %.6g %.6g" $device [dict get $size type] \
            [dict get $size w] [dict get $size l]]
    }
    replace_file $path [join $lines \n]\n
}

proc fcsize::usage_error {message} {
    return -code error -errorcode {FCSIZE USAGE} $message
}

# SPEC first, then options; returns the path and the option values
proc fcsize::spec_command {command arguments options} {
    variable usage
    set arguments [lassign $arguments spec_path]
    if {$spec_path eq "" || [string match -* $spec_path]} {
        usage_error "fcsize $command needs a specification file first\n$usage"
    }
    if {[catch {cmdline::getoptions arguments $options "$command SPEC"} values]} {
        usage_error $values
    }
    if {[llength $arguments]} {
        usage_error "fcsize $command: unexpected [lindex $arguments 0]\n$usage"
    }
    list $spec_path $values
}

proc fcsize::run {arguments} {
    variable usage
    variable example_digits
    set arguments [lassign $arguments command]
    switch -- $command {
        example {
            if {[llength $arguments]} {
                usage_error "fcsize example takes no arguments\n$usage"
            }
            puts [report [example] $example_digits]
        }
        size {
            lassign [spec_command size $arguments {
                {process.arg "" "constants: sky130, a name under process/ or a file"}
                {out.arg "" "file for the sizes"}
                {schematic.arg "" "xschem schematic whose W, L and nf are written"}
                {constants.arg "" "folder of the extracted constants (build/process)"}}] spec_path values
            if {[dict get $values process] eq ""} {
                usage_error "fcsize size needs --process\n$usage"
            }
            set spec [read_spec $spec_path]
            set schematic [dict get $values schematic]
            if {[dict get $values process] eq "sky130"} {
                set corners [read_sky130 [dict get $values constants] tt ss_cold ss_hot]
                set result [design_sky130 $spec [dict get $corners tt] [dict remove $corners tt]]
                set text [report_sky130 $result]
            } else {
                if {$schematic ne ""} {
                    usage_error "fcsize size: --schematic needs --process sky130, which sizes every device"
                }
                set result [design $spec [read_process [dict get $values process]]]
                set text [report $result]
            }
            if {[dict get $values out] ne ""} {
                write_sizes [dict get $values out] $result "fcsize size $spec_path"
            }
            if {$schematic ne ""} {
                schematic::write $schematic [schematic_sizes [dict get $result devices]]
            }
            puts $text
        }
        extract {
            extract::command $arguments
        }
        verify {
            verify::command $arguments
        }
        help - -h - --help {
            puts $usage
        }
        default {
            usage_error $usage
        }
    }
}

# exit status: 1 for a bad specification or an infeasible step, 2 for usage
proc fcsize::main {arguments} {
    if {[catch {run $arguments} message options]} {
        set code [dict get $options -errorcode]
        puts stderr "fcsize: $message"
        if {[lindex $code 0] ne "FCSIZE"} {
            puts stderr [dict get $options -errorinfo]
            return 3
        }
        return [expr {[lindex $code 1] eq "USAGE" ? 2 : 1}]
    }
    return 0
}
