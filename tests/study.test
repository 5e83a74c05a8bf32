package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root study correlate.tcl]
set cases [file join $root tests cases study]

proc correlate {args} {
    global script
    set status 0
    if {[catch {exec tclsh $script {*}$args 2>@1} output]} {
        set status [lindex $::errorCode 2]
    }
    return [list $status $output]
}

# r by hand: x = 1 2 3 4, y = 2 4 5 3.5, sxy = 2.75, sxx = 5, syy = 4.6875
test study-correlate-hand {r of a small set equals the hand figure 0.5680} -body {
    lassign [correlate $cases/pair.csv a b -lowest 2] status output
    list $status [regexp {samples = 4} $output] [regexp {r = 0\.5680} $output]
} -result {0 1 1}

test study-mean-sigma {mean and sigma of each row, sigma over n - 1} -body {
    lassign [correlate $cases/pair.csv a b] status output
    list [regexp -line {^a: mean = 2\.5, sigma = 1\.291$} $output] \
        [regexp -line {^b: mean = 3\.625, sigma = 1\.25$} $output]
} -result {1 1}

test study-correlate-order {the rows taken in either order give the same r} -body {
    lassign [correlate $cases/pair.csv b a] status output
    list $status [regexp {r = 0\.5680} $output]
} -result {0 1}

test study-lowest-ascending {lowest of a row listed from low to high} -body {
    lassign [correlate $cases/pair.csv a b -lowest 2] status output
    list [regexp -line {^lowest 2 of a: 1 2$} $output] [regexp -line {^shared lowest = 1$} $output]
} -result {1 1}

test study-lowest-descending {lowest of a row listed from high to low} -body {
    lassign [correlate $cases/pair.csv a b -lowest 2] status output
    regexp -line {^lowest 2 of b: 1 4$} $output
} -result 1

test study-anti {a row that falls as the other rises gives r = -1 and no shared lowest} -body {
    lassign [correlate $cases/pair.csv a c -lowest 2] status output
    list $status [regexp {r = -1\.0000} $output] [regexp -line {^lowest 2 of c: 4 3$} $output] \
        [regexp -line {^shared lowest = 0$} $output]
} -result {0 1 1 1}

test study-corner-named {-corner takes the samples of one corner} -body {
    lassign [correlate $cases/corners.csv a b -corner ss_hot] status output
    list $status [regexp {r = -0\.5000} $output]
} -result {0 1}

test study-corners-mixed {samples of two corners without -corner fail} -body {
    lindex [correlate $cases/corners.csv a b] 0
} -result 1

test study-missing-file {a missing file fails} -body {
    lindex [correlate $cases/none.csv a b] 0
} -result 1

test study-missing-row {a row with no samples fails} -body {
    lindex [correlate $cases/pair.csv a nosuchrow] 0
} -result 1

test study-garbled {a value that is not a number fails} -body {
    lindex [correlate $cases/garbled.csv a b] 0
} -result 1

test study-unpaired {rows run on different samples fail} -body {
    lindex [correlate $cases/unpaired.csv a b] 0
} -result 1

test study-flat {a row that does not vary fails} -body {
    lindex [correlate $cases/flat.csv a b] 0
} -result 1

test study-twice {a sample listed twice for one corner fails} -body {
    lindex [correlate $cases/twice.csv a b] 0
} -result 1

test study-flat-fraction {a row that holds 0.1 at every sample fails} -body {
    lindex [correlate $cases/flat_fraction.csv a b] 0
} -result 1

test study-header {a file that is not spec/values.csv fails} -body {
    lindex [correlate $cases/header.csv a b] 0
} -result 1

test study-usage {one row alone is a usage error} -body {
    lindex [correlate $cases/pair.csv a] 0
} -result 2

cleanupTests
