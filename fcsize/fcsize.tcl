package require Tcl 8.6
package provide fcsize 0.1

namespace eval fcsize {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {input steps sky130 report schematic extract verify main} {
    source [file join $fcsize::home $part.tcl]
}
unset part
