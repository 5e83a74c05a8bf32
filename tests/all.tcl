package require tcltest
namespace import tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 -verbose e
if {[llength $argv]} {
    configure -file $argv
}
runAllTests
