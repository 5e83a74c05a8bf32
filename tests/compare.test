package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root study compare.tcl]
set cases [file join $root tests cases compare]

proc compare {args} {
    global script
    set status 0
    if {[catch {exec tclsh $script {*}$args 2>@1} output]} {
        set status [lindex $::errorCode 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc lastline {output} {
    lindex [split $output \n] end
}

# equal runs
test compare-equal {two equal files agree, and same.csv has signoff's crlf line ends} -body {
    lassign [compare $cases/before.csv $cases/same.csv] status output
    list $status [lastline $output] [regexp {moved\n} $output]
} -result {0 {compared 10 values, 0 moved} 0}

test compare-equal-listed {every corner value is listed with a difference of 0} -body {
    lassign [compare $cases/before.csv $cases/same.csv] status output
    list [regexp -line {^gain\s+tt\s+dB\s+113\.30533425\s+113\.30533425\s+0$} $output] \
        [regexp -line {^gain\s+ss_hot\s+dB\s+104\.5189266\s+104\.5189266\s+0$} $output] \
        [regexp -line {^gbw\s+tt\s+MHz\s+15\.74282\s+15\.74282\s+0\s+0%$} $output] \
        [regexp -line {^gbw_cm_ends\s+tt temp=-40 vcm=1\.5\s+MHz\s+18\.52377\s+18\.52377\s+0\s+0%$} $output] \
        [regexp -line {^swing_low\s+tt\s+V\s+0\.296642\s+0\.296642\s+0$} $output] \
        [regexp -line {^gain_stretch\s+tt\s+V/V\s+462600\s+462600\s+0\s+0%$} $output] \
        [regexp -line {^offset_sigma\s+tt, sigma of 30 samples\s+mV\s+2\.154095559494424\s+2\.154095559494424\s+0\s+0%$} $output]
} -result {1 1 1 1 1 1 1}

# bars
test compare-bar-absolute {1.9 mV agrees and 2.1 mV moves against the 2 mV bar} -body {
    lassign [compare $cases/bars_before.csv $cases/bars_after.csv] status output
    list $status [regexp -line {^swing_low\s+tt\s+V\s+0\.3\s+0\.3019\s+\+0\.0019$} $output] \
        [regexp -line {^swing_high\s+tt\s+V\s+4\.6\s+4\.6021\s+\+0\.0021\s+moved$} $output]
} -result {1 1 1}

test compare-bar-relative {0.49% agrees and 0.51% moves against the 0.5% bar} -body {
    lassign [compare $cases/bars_before.csv $cases/bars_after.csv] status output
    list $status [regexp -line {^gbw\s+tt\s+MHz\s+10\s+10\.049\s+\+0\.049\s+\+0\.49%$} $output] \
        [regexp -line {^gbw\s+ss_hot\s+MHz\s+10\s+10\.051\s+\+0\.051\s+\+0\.51%\s+moved$} $output] \
        [regexp -line {^gbw\s+MHz\s+2\s+\+0\.51%\s+ss_hot\s+0\.5%\s+moved$} $output] \
        [lastline $output]
} -result {1 1 1 1 {compared 4 values, 2 moved}}

# largest difference of a row
test compare-largest-first {the largest difference is kept when it comes first} -body {
    lassign [compare $cases/largest_before.csv $cases/largest_after.csv] status output
    regexp -line {^pm\s+degree\s+3\s+\+0\.25 degree\s+tt\s+0\.3 degree$} $output
} -result 1

test compare-largest-last {the largest difference is found when it comes last} -body {
    lassign [compare $cases/largest_before.csv $cases/largest_after.csv] status output
    regexp -line {^slew_rise\s+V/us\s+3\s+\+0\.3%\s+ff_cold\s+0\.5%$} $output
} -result 1

test compare-largest-negative {a fall of 1.5 mV outweighs a rise of 1 mV} -body {
    lassign [compare $cases/largest_before.csv $cases/largest_after.csv] status output
    list $status [regexp -line {^swing_high\s+V\s+2\s+-0\.0015 V\s+tt\s+0\.002 V$} $output] \
        [lastline $output]
} -result {0 1 {compared 8 values, 0 moved}}

# mismatch samples
test compare-samples {samples are counted in the row table but not listed with the corners} -body {
    lassign [compare $cases/before.csv $cases/samples.csv] status output
    list $status [regexp -line {^gain_mc\s+dB\s+3\s+\+0\.25 dB\s+tt sample 2\s+0\.2 dB\s+moved$} $output] \
        [regexp -line {^gain_mc\s+tt} $output] [regexp {sample 1} $output] [lastline $output]
} -result {1 1 0 0 {compared 10 values, 1 moved}}

# failures
test compare-missing-file {a missing file fails and is named} -body {
    lassign [compare $cases/before.csv $cases/none.csv] status output
    list $status [regexp {cannot read \S*none\.csv} $output]
} -result {1 1}

test compare-empty {an empty file fails} -body {
    lassign [compare $cases/empty.csv $cases/before.csv] status output
    list $status [regexp {empty\.csv is empty} $output]
} -result {1 1}

test compare-header {a file without the header of spec/values.csv fails} -body {
    lassign [compare $cases/before.csv $cases/headless.csv] status output
    list $status [regexp {headless\.csv:1: } $output]
} -result {1 1}

test compare-garbled {a value that is not a number fails at its line} -body {
    lassign [compare $cases/before.csv $cases/garbled.csv] status output
    list $status [regexp {garbled\.csv:4: value '15\.7x4282' is not a number} $output]
} -result {1 1}

test compare-four-fields {a line with four fields fails} -body {
    lassign [compare $cases/four_fields.csv $cases/before.csv] status output
    list $status [regexp {four_fields\.csv:6: 4 fields} $output]
} -result {1 1}

test compare-twice {a row and where given twice in one file fails} -body {
    lassign [compare $cases/before.csv $cases/twice.csv] status output
    list $status [regexp {twice\.csv:5: gain at 'ss_hot' is also on line 3} $output]
} -result {1 1}

test compare-missing-row {a row and where lacking from the after file fails and is named} -body {
    lassign [compare $cases/before.csv $cases/short.csv] status output
    list $status [regexp {short\.csv lacks gbw_cm_ends at 'tt temp=-40 vcm=1\.5', given on \S*before\.csv:5} $output]
} -result {1 1}

test compare-extra-row {a row and where lacking from the before file fails too} -body {
    lassign [compare $cases/short.csv $cases/before.csv] status output
    list $status [regexp {short\.csv lacks gbw_cm_ends at 'tt temp=-40 vcm=1\.5'} $output]
} -result {1 1}

test compare-no-bar {a unit without a bar fails} -body {
    lassign [compare $cases/before.csv $cases/no_bar.csv] status output
    list $status [regexp {no_bar\.csv:12: unit 'nV/rtHz' has no bar} $output]
} -result {1 1}

test compare-unit-differs {a row given in V before and in mV after fails} -body {
    lassign [compare $cases/before.csv $cases/units.csv] status output
    list $status [regexp {units\.csv:6: swing_low is in mV, but in V at \S*before\.csv:6} $output]
} -result {1 1}

test compare-zero-before {a zero before value under a relative bar fails} -body {
    lassign [compare $cases/zero_before.csv $cases/zero_after.csv] status output
    list $status [regexp {zero_before\.csv:2: pd_current at 'tt' is 0} $output]
} -result {1 1}

test compare-usage {one file alone is a usage error} -body {
    lindex [compare $cases/before.csv] 0
} -result 2

# signoff gives a 3sigma row twice under one where, the mean less three sigma and then plus
test compare-3sigma-pair {the second value of a 3sigma row is compared with the second, and moves} -body {
    lassign [compare $cases/sigma_before.csv $cases/sigma_after.csv] status output
    list $status [lastline $output] \
        [regexp -line {^cross_gbw_3sigma\s+tt, 3sigma of 30 samples, plus\s+MHz\s+16\.02\s+16\.20\s.*moved$} $output]
} -result {1 {compared 2 values, 1 moved} 1}

test compare-3sigma-thrice {a 3sigma row given three times under one where fails} -body {
    lassign [compare $cases/sigma_before.csv $cases/sigma_thrice.csv] status output
    list $status [regexp {sigma_thrice\.csv:4: cross_gbw_3sigma at 'tt, 3sigma of 30 samples' is also on line 2} $output]
} -result {1 1}

cleanupTests
