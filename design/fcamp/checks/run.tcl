#!/usr/bin/env tclsh
# design checks of fcamp on the schematic netlist, outside sign-off
# usage: tclsh design/fcamp/checks/run.tcl ?-netlist PATH? DECK ?corner temp ...?
# DECK is a name in this folder or a path to a .sp file

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
set netlist [file join $root build netlist fcamp.spice]
set lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
if {[lindex $argv 0] eq "-netlist"} {
    set netlist [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
}
lassign $argv deck
set corners [lrange $argv 1 end]
if {$deck eq "" || [llength $corners] % 2} {
    puts stderr "usage: run.tcl ?-netlist PATH? DECK ?corner temp ...?"
    exit 2
}
if {[file extension $deck] eq ".sp"} {
    set deckfile [file normalize $deck]
    set deck [file rootname [file tail $deck]]
} else {
    set deckfile [file join $here $deck.sp]
}
if {![file exists $deckfile]} {
    puts stderr "missing deck $deckfile"
    exit 2
}
if {![llength $corners]} {
    set corners {tt 27 ss 125 ff -40 sf 125 fs -40}
}
if {![file exists $netlist]} {
    puts stderr "missing $netlist, run make netlist"
    exit 2
}

set source [read [set chan [open $deckfile]]][close $chan]
set folder [file join $root build checks $deck]
file mkdir $folder
# the kit bins a multi-finger 5 V device by its finger width only in hs compatibility mode,
# which signoff's runs use too
set chan [open [file join $folder .spiceinit] w]
puts $chan "set ngbehavior=hsa"
close $chan
set status 0
foreach {corner temp} $corners {
    set text [string map [list NETLIST $netlist] $source]
    set text [string map [list "\n.option" "\n.lib $lib $corner\n.temp $temp\n.option"] $text]
    set path [file join $folder ${corner}_$temp.sp]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b "$2" 2>&1} sh $folder $path} log]} {
        puts "$corner $temp: ngspice failed"
        set status 1
        continue
    }
    # echoed figures only, not the measure lines that feed them
    set lines [regexp -all -inline -line {^[a-z].* = [-+0-9.e]+.*$} $log]
    set lines [lsearch -all -inline -not -regexp $lines {  =}]
    if {![llength $lines]} {
        puts "$corner $temp: no figures"
        set status 1
    }
    foreach line $lines {
        puts "$corner $temp: $line"
    }
}
exit $status
