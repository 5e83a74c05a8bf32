#!/usr/bin/env tclsh
# usage: tclsh models/wrapper.tcl PARAMS REFERENCE_RUN > build/models/fcamp.spice
# the model of PARAMS with its offset set to the offset sigma of REFERENCE_RUN, for models/compare.tcl

source [file join [file dirname [info script]] lib.tcl]

proc main {argv} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh models/wrapper.tcl PARAMS REFERENCE_RUN"
        exit 2
    }
    lassign $argv params run
    set path [file join $run spec values.csv]
    set sigma [model::sigma [model::values $path] $path offset_sigma]
    set text [model::readfile $params]
    if {[regsub -line {^(\.subckt fcamp .* vos=)\S+$} $text "\\1[format %.8g $sigma]e-3" text] != 1} {
        error "$params has no .subckt fcamp line that ends in vos="
    }
    puts -nonewline $text
}

if {[catch {main $argv} message]} {
    puts stderr "wrapper: $message"
    exit 1
}
