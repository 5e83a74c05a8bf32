package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root bin runtimes]
set scratch [file join $root build tests runtimes]
file delete -force $scratch
file mkdir $scratch
set start 1767225600

proc runtimes {args} {
    global script
    set status 0
    if {[catch {exec tclsh $script {*}$args 2>@1} output]} {
        set status [lindex $::errorCode 2]
    }
    return [list $status $output]
}

proc touch {path seconds} {
    close [open $path w]
    file mtime $path $seconds
}

# a signoff folder with spec/table.md and values.csv in place
proc signoff_folder {name} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir [file join $folder spec]
    touch [file join $folder spec table.md] 0
    touch [file join $folder spec values.csv] 0
    return $folder
}

# the measure file is written after run.log, so neither end is a fixed file
proc run {folder bench name seconds} {
    global start
    set path [file join $folder spec $bench $name]
    file mkdir $path
    touch [file join $path cells.spice] $start
    touch [file join $path run.sp] [expr {$start + 1}]
    touch [file join $path run.log.cmd] [expr {$start + 1}]
    touch [file join $path run.log] [expr {$start + $seconds - 1}]
    touch [file join $path $bench.meas] [expr {$start + $seconds}]
    incr start 10000
    return $path
}

# median, largest and sum of one bench row
proc row {output bench} {
    regexp -line "^\\| $bench \\| \\d+ \\| (\\S+) \\| (\\S+) \\| (\\S+) \\|" $output -> median largest sum
    list $median $largest $sum
}

test runtimes-table {two benches give their runs, median, largest, sum and share, largest sum first} -body {
    set folder [signoff_folder table]
    run $folder ac tt 1000
    run $folder ac ss_hot 1500
    run $folder ac ff_cold 1200
    run $folder swing tt 2000
    run $folder swing ss_hot 2001
    runtimes $folder
} -result [list 0 [join {
    {| bench | runs | median run (s) | largest run (s) | sum (s) | share |}
    {| --- | --- | --- | --- | --- | --- |}
    {| swing | 2 | 2,001 | 2,001 | 4,001 | 52% |}
    {| ac | 3 | 1,200 | 1,500 | 3,700 | 48% |}
    {}
    {total: 5 runs, 7,701 s}
} \n]]

test runtimes-largest {the longer of two runs is the largest whichever name sorts first} -body {
    set folder [signoff_folder largest]
    run $folder long_first a 9
    run $folder long_first b 4
    run $folder long_last a 4
    run $folder long_last b 9
    lassign [runtimes $folder] status output
    list $status [lindex [row $output long_first] 1] [lindex [row $output long_last] 1]
} -result {0 9 9}

test runtimes-median-odd {the median of three runs is the middle time, not the middle name} -body {
    set folder [signoff_folder odd]
    run $folder ac ff_cold 2
    run $folder ac ss_hot 9
    run $folder ac tt 5
    lassign [runtimes $folder] status output
    list $status {*}[row $output ac]
} -result {0 5 9 16}

test runtimes-median-even {the median of four runs is the mean of the middle two} -body {
    set folder [signoff_folder even]
    run $folder slew ff_cold 20
    run $folder slew ss_hot 2
    run $folder slew tt 7
    run $folder slew tt_sample_1 4
    lassign [runtimes $folder] status output
    list $status {*}[row $output slew]
} -result {0 6 20 33}

test runtimes-empty-spec {a spec folder without bench folders fails} -body {
    set folder [signoff_folder empty_spec]
    lassign [runtimes $folder] status output
    list $status [string match "*$folder/spec*" $output]
} -result {1 1}

test runtimes-empty-run {an empty run folder fails} -body {
    set folder [signoff_folder empty_run]
    run $folder ac tt 10
    file mkdir [file join $folder spec ac ss_hot]
    lassign [runtimes $folder] status output
    list $status [string match "*$folder/spec/ac/ss_hot*" $output]
} -result {1 1}

test runtimes-no-log {a run folder without run.log fails} -body {
    set folder [signoff_folder no_log]
    run $folder ac tt 10
    file delete [file join [run $folder ac ss_hot 10] run.log]
    lassign [runtimes $folder] status output
    list $status [string match "*$folder/spec/ac/ss_hot*run.log*" $output]
} -result {1 1}

test runtimes-no-runs {a bench folder without runs fails} -body {
    set folder [signoff_folder no_runs]
    run $folder ac tt 10
    file mkdir [file join $folder spec wake]
    lassign [runtimes $folder] status output
    list $status [string match "*$folder/spec/wake*" $output]
} -result {1 1}

test runtimes-no-spec {a folder without spec fails} -body {
    set folder [file join $scratch no_spec]
    file mkdir $folder
    lassign [runtimes $folder] status output
    list $status [string match "*$folder*" $output]
} -result {1 1}

test runtimes-missing-folder {a missing folder fails} -body {
    set folder [file join $scratch missing]
    lassign [runtimes $folder] status output
    list $status [string match "*$folder*" $output]
} -result {1 1}

cleanupTests
