package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] fcsize_lib.tcl]

set example [file join $root specs example_6_5_3.spec]

# a bad specification stops fcsize: status 1, nothing on standard output, the message names the fault
foreach {file expected} {
    unknown_key.spec   {unknown_key.spec:6: unknown key cload}
    missing_key.spec   {missing_key.spec: missing key cl}
    not_number.spec    {not_number.spec:6: cl: 'ten' is not a number}
    infinite.spec      {infinite.spec:6: cl: 'Inf' is not a number}
    hex.spec           {hex.spec:6: cl: '0x10' is not a number}
    duplicate.spec     {duplicate.spec:11: key gb given twice, first on line 10}
    garbled.spec       {garbled.spec:6: expected 'key value', read 'cl  10e-12 pF'}
    no_value.spec      {no_value.spec:6: expected 'key value', read 'cl'}
    negative.spec      {negative.spec: cl: must be above zero, read -1e-11}
    empty.spec         {empty.spec: no keys}
    comments_only.spec {comments_only.spec: no keys}
} {
    test "fcsize-input-$file" "a specification with a fault: $file" -body {
        lassign [fcsize_cli size [file join $cases $file] --process textbook] status output message
        list $status $output [string match "*$expected" [string trim $message]]
    } -result {1 {} 1}
}

foreach {file expected} {
    process_not_number.tcl {process_not_number.tcl:3: kp_p: 'fifty' is not a number}
    process_missing.tcl    {process_missing.tcl: missing key lambda_p}
    process_unknown.tcl    {process_unknown.tcl:5: unknown key vt_x}
    process_zero.tcl       {process_zero.tcl: process constant kp_n: must be a finite number above zero, read 0}
    process_command.tcl    {process_command.tcl:2: expected 'set key value', read 'puts kp_n     110e-6'}
} {
    test "fcsize-input-$file" "a process file with a fault: $file" -body {
        lassign [fcsize_cli size $example --process [file join $cases $file]] status output message
        list $status $output [string match "*$expected" [string trim $message]]
    } -result {1 {} 1}
}

test fcsize-input-no-file {a specification that does not exist} -body {
    lassign [fcsize_cli size [file join $cases nosuch.spec] --process textbook] status output message
    list $status $output [string match "*nosuch.spec: cannot be read" [string trim $message]]
} -result {1 {} 1}

test fcsize-input-folder {a folder in place of a specification} -body {
    lassign [fcsize_cli size $cases --process textbook] status output message
    list $status $output [string match "*fcsize: cannot be read" [string trim $message]]
} -result {1 {} 1}

test fcsize-input-process-name {a process name with no file under process/} -body {
    lassign [fcsize_cli size $example --process nokit] status output message
    list $status $output [string trim $message]
} -result {1 {} {fcsize: process nokit: no file process/nokit.tcl}}

test fcsize-input-infeasible {an infeasible step stops fcsize and prints no table} -body {
    lassign [fcsize_cli size [file join $cases step6_infeasible.spec] --process textbook] status output message
    list $status $output [string match "*step 6: *not above 0.05 V" [string trim $message]]
} -result {1 {} 1}

test fcsize-input-leading-zero {a value with leading zeros is decimal} -body {
    set pairs [fcsize::parse_pairs "l_tail 010e-6\nvdd 08" case {l_tail vdd}]
    list [expr {[dict get $pairs l_tail] == 10e-6}] [expr {[dict get $pairs vdd] == 8}]
} -result {1 1}

test fcsize-input-trailing-comment {a comment may follow a value, and ;# a constant} -body {
    list [fcsize::parse_pairs "vdd 5.0 # supply" case {vdd}] \
        [fcsize::parse_pairs "set kp_n 110e-6 ;# A/V2" case {kp_n} set]
} -result {{vdd 5.0} {kp_n 0.00011}}

# usage
foreach {name arguments} {
    no-command   {}
    unknown      {resize}
    no-spec      {size}
    no-process   {size SPEC}
    bad-option   {size SPEC --process textbook --bogus 1}
    extra        {size SPEC --process textbook extra}
    example-args {example SPEC}
} {
    test "fcsize-usage-$name" "usage error: fcsize $arguments" -body {
        lassign [fcsize_cli {*}[string map [list SPEC $example] $arguments]] status output
        list $status $output
    } -result {2 {}}
}

# --out
set folder [file join $scratch out]

test fcsize-out-written {--out writes one line for each device} -setup {
    file delete -force $folder
    file mkdir $folder
} -body {
    set path [file join $folder example.sizes]
    lassign [fcsize_cli size $example --process textbook --out $path] status
    set lines [lsearch -all -inline -not -regexp [split [string trim [viewFile $path]] \n] {^#}]
    list $status [llength $lines] [lindex $lines 0] [lindex $lines 2] [glob -tails -directory $folder *]
} -cleanup {
    file delete -force $folder
} -result {0 11 {M1   nfet 3.58895e-05 1e-06} {M3   nfet 9.16546e-05 1e-06} example.sizes}

test fcsize-out-kept {a failed run leaves --out byte-identical and adds no file} -setup {
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder example.sizes]
    fcsize_cli size $example --process textbook --out $path
    set before [viewFile $path]
} -body {
    lassign [fcsize_cli size [file join $cases step6_infeasible.spec] --process textbook --out $path] status
    list $status [expr {[viewFile $path] eq $before}] [glob -tails -directory $folder *]
} -cleanup {
    file delete -force $folder
} -result {1 1 example.sizes}

test fcsize-out-not-made {a failed run makes no --out file} -setup {
    file delete -force $folder
    file mkdir $folder
} -body {
    set path [file join $folder example.sizes]
    lassign [fcsize_cli size [file join $cases duplicate.spec] --process textbook --out $path] status
    list $status [glob -nocomplain -tails -directory $folder *]
} -cleanup {
    file delete -force $folder
} -result {1 {}}

test fcsize-out-unwritable {an --out path in a missing folder fails} -body {
    lassign [fcsize_cli size $example --process textbook \
        --out [file join $folder nosuch example.sizes]] status output message
    list $status $output [string match "*cannot be written" [string trim $message]]
} -result {1 {} 1}

cleanupTests
