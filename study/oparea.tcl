#!/usr/bin/env tclsh
# operating points of every transistor of fcamp, a command bench of study/crossings.toml
# usage: tclsh study/oparea.tcl              (from signoff sim, which sets SIGNOFF_*)
#        tclsh study/oparea.tcl -table DIR ...
# fcamp is held as a follower with an offset source, so every pair of input common mode and
# output level is an operating point; power-down holds the output at each rail instead

source [file join [file dirname [info script]] crossings.tcl]

namespace eval oparea {
    variable cell fcamp
    variable ports {vdd vss inp inn out ibias pd}
    variable models {sky130_fd_pr__nfet_g5v0d10v5 n sky130_fd_pr__pfet_g5v0d10v5 p}
}

proc oparea::fail {message} {
    puts stderr "oparea: $message"
    exit 1
}

# the transistors of the cell's subcircuit: a list of {name model type d g s b}
proc oparea::devices {text} {
    variable cell
    variable ports
    variable models
    # join continuation lines first
    regsub -all {\n\+} $text " " text
    set inside 0
    set found 0
    set devices {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[string tolower [lindex $words 1]] eq $cell} {
                if {[lrange [string tolower $words] 2 end] ne $ports} {
                    error "subcircuit $cell has ports [lrange $words 2 end], not $ports"
                }
                set inside 1
                set found 1
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string index $first 0] ni {x m}} {
            continue
        }
        set model [string tolower [lindex $words 5]]
        if {![dict exists $models $model]} {
            if {[string match *fet* $model]} {
                error "device [lindex $words 0] has model $model, which the table has no rating for"
            }
            continue
        }
        lassign [lrange $words 1 4] d g s b
        lappend devices [list $first $model [dict get $models $model] \
            [string tolower $d] [string tolower $g] [string tolower $s] [string tolower $b]]
    }
    if {!$found} {
        error "no subcircuit $cell in the netlist"
    }
    if {[llength $devices] == 0} {
        error "subcircuit $cell holds no MOS"
    }
    return $devices
}

# the node of the bench that a net of the cell is: ports by their bench names, vss as 0
proc oparea::node {net} {
    variable ports
    if {$net eq "vss"} {
        return 0
    }
    if {$net in $ports} {
        return $net
    }
    return x1.$net
}

proc oparea::points {vdd} {
    set points {}
    foreach vcm {1.5 2.5 3.5} {
        foreach out [list 0.5 1.0 [expr {$vdd / 2.0}] [expr {$vdd - 1.0}] [expr {$vdd - 0.5}]] {
            lappend points [list $vcm $out 0]
        }
    }
    foreach vcm {1.5 3.5} {
        foreach out [list 0 $vdd] {
            lappend points [list $vcm $out 1]
        }
    }
    return $points
}

proc oparea::deck {devices header netlist vdd} {
    variable cell
    set nets {}
    foreach device $devices {
        foreach net [lrange $device 3 6] {
            set node [node $net]
            if {$node ne "0" && $node ni $nets} {
                lappend nets $node
            }
        }
    }
    set deck [list "* operating area of $cell, written by study/oparea.tcl" \
        ".include $header" ".include $netlist" \
        "Vdd vdd 0 {vdd}" \
        "* ibias as in the benches: $cell's reference takes 10 uA from vdd" \
        "Vref ref 0 {vdd}" \
        "Bref ref iref I = {ibias} * min(v(ref, iref) / 0.1, 1)" \
        "Vibias iref ibias 0" \
        "Vinp inp 0 {vcm}" \
        "* follower with an offset: out = inn + shift, and inn follows inp" \
        "Vshift out inn 0" \
        "* holds the output at a rail in power-down, and is open otherwise" \
        "Rhold out hold 1e12" \
        "Vhold hold 0 0" \
        "Vpd pd 0 0" \
        "x1 vdd 0 inp inn out ibias pd $cell" \
        ".option num_threads=1 noopiter" \
        ".control"]
    set index 0
    foreach point [points $vdd] {
        lassign $point vcm out pd
        incr index
        lappend deck "alter vinp dc = $vcm"
        if {$pd} {
            lappend deck "alter vpd dc = $vdd" "alter vhold dc = $out" "alter rhold = 1" \
                "alter vshift dc = 0"
        } else {
            lappend deck "alter vpd dc = 0" "alter rhold = 1e12" \
                "alter vshift dc = [expr {$out - $vcm}]"
        }
        lappend deck "op" "echo point $index vcm $vcm out $out pd $pd"
        foreach node $nets {
            lappend deck "print v($node)"
        }
        foreach device $devices {
            lassign $device name model type
            if {$type eq "n"} {
                lappend deck "print @m.x1.$name.m$model\[isub\]"
            }
        }
    }
    lappend deck ".endc" ".end"
    return [join $deck \n]\n
}

# the ngspice output as a list of points, each {index vcm out pd values}, values a dict of name to number
proc oparea::readout {text count} {
    set points {}
    set current ""
    foreach line [split $text \n] {
        if {[regexp {^point (\d+) vcm (\S+) out (\S+) pd (\d)$} $line -> index vcm out pd]} {
            if {$current ne ""} {
                lappend points $current
            }
            set current [list $index $vcm $out $pd [dict create]]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {[regexp {^(v\(\S+\)|@m\.\S+\[isub\]) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "point [lindex $current 0]: $name = '$value' is not a number"
            }
            set values [lindex $current 4]
            if {[dict exists $values $name]} {
                error "point [lindex $current 0]: $name printed twice"
            }
            dict set values $name $value
            lset current 4 $values
        }
    }
    if {$current ne ""} {
        lappend points $current
    }
    if {[llength $points] != $count} {
        error "[llength $points] operating points in the output, not $count"
    }
    return $points
}

# one row for each device at each point: {name type index vcm out pd vds vgs vgd vdb vbs isub_ua}
proc oparea::rows {devices points} {
    set rows {}
    foreach point $points {
        lassign $point index vcm out pd values
        foreach device $devices {
            lassign $device name model type d g s b
            foreach terminal {d g s b} {
                set node [node [set $terminal]]
                if {$node eq "0"} {
                    set v$terminal 0.0
                } elseif {[dict exists $values v($node)]} {
                    set v$terminal [dict get $values v($node)]
                } else {
                    error "point $index: no voltage of $node, the $terminal of $name"
                }
            }
            set isub ""
            if {$type eq "n"} {
                set probe @m.x1.$name.m$model\[isub\]
                if {![dict exists $values $probe]} {
                    error "point $index: no substrate current of $name"
                }
                set isub [format %.4g [expr {abs([dict get $values $probe]) * 1e6}]]
            }
            lappend rows [list $name $type $index $vcm $out $pd \
                [format %.4f [expr {$vd - $vs}]] [format %.4f [expr {$vg - $vs}]] \
                [format %.4f [expr {$vg - $vd}]] [format %.4f [expr {$vd - $vb}]] \
                [format %.4f [expr {$vb - $vs}]] $isub]
        }
    }
    return $rows
}

# the largest magnitude of each quantity over the rows, and the largest sum of substrate
# currents at one point; each a dict of figure name to {value device index}
proc oparea::largest {rows} {
    set columns {vds 6 vgs 7 vgd 8 vdb 9 vbs 10}
    set best [dict create]
    set sums [dict create]
    foreach row $rows {
        set name [lindex $row 0]
        set index [lindex $row 2]
        dict for {column position} $columns {
            set value [expr {abs([lindex $row $position])}]
            if {![dict exists $best $column] || $value > [lindex [dict get $best $column] 0]} {
                dict set best $column [list $value $name $index]
            }
        }
        set isub [lindex $row 11]
        if {$isub ne ""} {
            if {![dict exists $best isub] || $isub > [lindex [dict get $best isub] 0]} {
                dict set best isub [list $isub $name $index]
            }
            if {![dict exists $sums $index]} {
                dict set sums $index 0.0
            }
            dict set sums $index [expr {[dict get $sums $index] + $isub}]
        }
    }
    dict for {index sum} $sums {
        if {![dict exists $best isub_sum] || $sum > [lindex [dict get $best isub_sum] 0]} {
            dict set best isub_sum [list $sum all $index]
        }
    }
    return $best
}

proc oparea::main {} {
    foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($key)] || $::env($key) eq ""} {
            fail "$key is not set"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} {
        fail "SIGNOFF_VDD is '$vdd'"
    }
    set dir $::env(SIGNOFF_DIR)
    if {[catch {
        set devices [devices [crossings::readfile $::env(SIGNOFF_NETLIST)]]
        set deck [deck $devices $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $vdd]
    } message]} {
        fail $message
    }
    set channel [open [file join $dir oparea.sp] w]
    puts -nonewline $channel $deck
    close $channel
    # ngspice's notes go to stderr, which would break the printed lines if the two were joined
    set errors [file join $dir oparea.err]
    if {[catch {exec ngspice -b [file join $dir oparea.sp] 2> $errors} output]} {
        set channel [open [file join $dir oparea.out] w]
        puts $channel $output
        close $channel
        fail "ngspice failed: [lindex [split $output \n] end]; see $errors"
    }
    set channel [open [file join $dir oparea.out] w]
    puts $channel $output
    close $channel
    foreach line [concat [split $output \n] [split [crossings::readfile $errors] \n]] {
        if {[regexp -nocase {^\s*error|singular|timestep too small|no convergence} $line]} {
            fail "ngspice: $line"
        }
    }
    if {[catch {
        set points [readout $output [llength [points $vdd]]]
        set rows [rows $devices $points]
        set best [largest $rows]
    } message]} {
        fail $message
    }
    set channel [open [file join $dir oparea.csv] w]
    puts $channel "device,type,point,vcm,out,pd,vds,vgs,vgd,vdb,vbs,isub_ua"
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
    foreach {column figure} {vds vds_max_v vgs vgs_max_v vgd vgd_max_v vdb vdb_max_v vbs vbs_max_v
            isub isub_max_ua isub_sum isub_sum_ua} {
        lassign [dict get $best $column] value device index
        puts "* $figure: $device at point $index"
        puts "$figure = [format %.4g $value]"
    }
}

# the rows of the oparea.csv files under each DIR (the --out folder of a `signoff sim ... oparea`
# run), each row led by the place of its run: {place device type point vcm out pd vds ... isub_ua}
proc oparea::collect {dirs} {
    set rows {}
    foreach dir $dirs {
        set files [lsort [glob -nocomplain [file join $dir spec oparea * oparea.csv]]]
        if {[llength $files] == 0} {
            error "no oparea.csv under $dir"
        }
        foreach path $files {
            set run [file tail [file dirname $path]]
            if {[regexp {^(.*)_vdd_([0-9.]+)$} $run -> corner vdd]} {
                set place "$corner $vdd V"
            } else {
                set place $run
            }
            set lines [split [string trim [crossings::readfile $path]] \n]
            if {[lindex $lines 0] ne "device,type,point,vcm,out,pd,vds,vgs,vgd,vdb,vbs,isub_ua"} {
                error "$path: no header"
            }
            if {[llength $lines] < 2} {
                error "$path: no rows"
            }
            foreach line [lrange $lines 1 end] {
                set fields [split $line ,]
                if {[llength $fields] != 12} {
                    error "$path: unparsed line: $line"
                }
                foreach value [lrange $fields 3 10] {
                    if {![string is double -strict $value]} {
                        error "$path: unparsed line: $line"
                    }
                }
                set isub [lindex $fields 11]
                if {[lindex $fields 1] eq "n" && ![string is double -strict $isub]} {
                    error "$path: unparsed line: $line"
                }
                lappend rows [list $place {*}$fields]
            }
        }
    }
    return $rows
}

proc oparea::spot {row} {
    lassign $row place device type point vcm out pd
    if {$pd} {
        return "$place, pd, out $out"
    }
    return "$place, in $vcm, out $out"
}

# one line for each device: the largest magnitude of each voltage and the largest substrate current,
# with where the largest VDS and substrate current are; the first line gives the ratings
proc oparea::summary {rows} {
    set order {}
    set best [dict create]
    foreach row $rows {
        set device [lindex $row 1]
        if {$device ni $order} {
            lappend order $device
        }
        foreach {column position} {vds 7 vgs 8 vgd 9 vdb 10 vbs 11 isub 12} {
            set value [lindex $row $position]
            if {$value eq ""} {
                continue
            }
            set value [expr {abs($value)}]
            if {![dict exists $best $device $column] || $value > [lindex [dict get $best $device $column] 0]} {
                dict set best $device $column [list $value $row]
            }
        }
    }
    set lines [list [list rating - 11.0 5.5 5.5 10.5 5.5 - - -]]
    foreach device [lsort -dictionary $order] {
        set type [lindex [dict get $best $device vds] 1 2]
        set line [list [string toupper $device] [expr {$type eq "n" ? "NMOS" : "PMOS"}]]
        foreach column {vds vgs vgd vdb vbs} {
            lappend line [format %.2f [lindex [dict get $best $device $column] 0]]
        }
        lappend line [spot [lindex [dict get $best $device vds] 1]]
        if {[dict exists $best $device isub]} {
            lassign [dict get $best $device isub] value row
            lappend line [format %.3g $value] [spot $row]
        } else {
            lappend line - -
        }
        lappend lines $line
    }
    return $lines
}

proc oparea::table {dirs} {
    set header {device type {VDS V} {VGS V} {VGD V} {VDB V} {VBS V} {where VDS} {isub uA} {where isub}}
    return [crossings::table $header [summary [collect $dirs]]]
}

if {[info exists argv0] && [file tail $argv0] eq "oparea.tcl"} {
    if {[lindex $argv 0] eq "-table"} {
        if {[llength $argv] < 2} {
            oparea::fail "usage: tclsh study/oparea.tcl -table DIR ..."
        }
        if {[catch {oparea::table [lrange $argv 1 end]} output]} {
            oparea::fail $output
        }
        puts $output
    } else {
        oparea::main
    }
}
