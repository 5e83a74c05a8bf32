package require Tcl 8.6
package provide fcsize 0.1

namespace eval fcsize {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {input steps report schematic main} {
    source [file join $fcsize::home $part.tcl]
}
unset part
