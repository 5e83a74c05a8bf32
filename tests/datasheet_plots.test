package require tcltest
namespace import tcltest::*

# study/datasheet_plots.py reads its curves and tables before it imports matplotlib, so these
# run without it
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases datasheet]

proc plots {args} {
    global root
    set status 0
    if {[catch {exec python3 [file join $root study datasheet_plots.py] {*}$args 2>@1} output]} {
        set status [lindex $::errorCode 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status [string map [list $root/ {}] $output]]
}

# a run folder as make datasheet-plots leaves it, with every curve and table from tests/cases
proc runs_tree {name} {
    global root cases
    set runs [file join $root build tests $name]
    file delete -force $runs
    foreach run {open_loop slew supply lvs} {
        file mkdir [file join $runs $run]
        set file [open [file join $runs $run made.txt] w]
        puts $file "0123abc\nsignoff sim signoff/fcamp.toml --samples 0 -j 2 $run"
        close $file
    }
    file copy [file join $cases report.json] [file join $runs lvs]
    foreach corner {tt ss_hot ff_cold} {
        file mkdir [file join $runs open_loop spec ac $corner] [file join $runs open_loop spec swing $corner]
        file copy [file join $cases ac_curve.txt] [file join $runs open_loop spec ac $corner]
        file copy [file join $cases swing_curve.txt] [file join $runs open_loop spec swing $corner]
    }
    file mkdir [file join $runs slew spec slew tt] [file join $runs supply spec]
    file copy [file join $cases slew_curve.txt] [file join $runs slew spec slew tt]
    file copy [file join $cases supply.csv] [file join $runs supply spec values.csv]
    return $runs
}

test datasheet-ac-read {a well-formed ac curve is read in full} -body {
    plots read ac $cases/ac_curve.txt
} -result {0 {10 rows, frequency 1 to 1e+09, gain_mag -70 to 80, gain_phase -200 to -0.5}}

test datasheet-supply-read {the supply current of each corner at each temperature, other rows left out} -body {
    plots read supply $cases/supply.csv
} -result {0 {ss_hot -40:0.44 27:0.46 125:0.48
tt -40:0.45 27:0.47 125:0.5}}

test datasheet-missing {a missing curve fails} -body {
    plots read ac $cases/none.txt
} -result {1 {error: tests/cases/datasheet/none.txt: missing}}

test datasheet-cut {a curve cut short in its last row fails} -body {
    plots read ac $cases/ac_cut.txt
} -result {1 {error: tests/cases/datasheet/ac_cut.txt:10: 2 fields, expected 3}}

test datasheet-nan {a curve with nan fails} -body {
    plots read ac $cases/ac_nan.txt
} -result {1 {error: tests/cases/datasheet/ac_nan.txt:7: gain_mag is not finite: nan}}

test datasheet-columns {a curve with a column missing fails on its header} -body {
    plots read ac $cases/ac_columns.txt
} -result {1 {error: tests/cases/datasheet/ac_columns.txt:1: columns frequency gain_mag, expected frequency gain_mag gain_phase}}

test datasheet-backwards {a frequency that does not rise fails} -body {
    plots read ac $cases/ac_backwards.txt
} -result {1 {error: tests/cases/datasheet/ac_backwards.txt: frequency does not rise from above zero}}

test datasheet-swapped {a slew curve with its columns swapped fails} -body {
    plots read slew $cases/slew_header.txt
} -result {1 {error: tests/cases/datasheet/slew_header.txt:1: columns time v(out) v(inp), expected time v(inp) v(out)}}

test datasheet-text {a swing curve with words in a row fails} -body {
    plots read swing $cases/swing_text.txt
} -result {1 {error: tests/cases/datasheet/swing_text.txt:4: 6 fields, expected 2}}

test datasheet-three {a swing curve of three points is enough} -body {
    plots read swing $cases/swing_three.txt
} -result {0 {3 rows, out 0.999654 to 2.5, gain_db 75 to 107.2}}

test datasheet-short {a swing curve of two points fails} -body {
    plots read swing $cases/swing_two.txt
} -result {1 {error: tests/cases/datasheet/swing_two.txt: 2 rows, expected at least 3}}

test datasheet-supply-garbled {a supply current that is not a number fails} -body {
    plots read supply $cases/supply_garbled.csv
} -result {1 {error: tests/cases/datasheet/supply_garbled.csv:8: value is not a number: 0.4.6}}

test datasheet-supply-gap {a corner without one of the temperatures of tt fails} -body {
    plots read supply $cases/supply_gap.csv
} -result {1 {error: tests/cases/datasheet/supply_gap.csv: ss_hot has temperatures [-40.0, 125.0], tt has [-40.0, 27.0, 125.0]}}

test datasheet-runs {a complete set of runs is read} -body {
    plots read runs [runs_tree datasheet-runs]
} -result {0 {ac area made slew supply swing}}

test datasheet-runs-missing {a corner's run folder that is missing fails} -body {
    set runs [runs_tree datasheet-runs-missing]
    file delete -force [file join $runs open_loop spec swing ff_cold]
    plots read runs $runs
} -result {1 {error: build/tests/datasheet-runs-missing/open_loop/spec/swing/ff_cold: missing}}

test datasheet-plots-garbled {plots stops on a garbled curve and draws nothing} -body {
    set runs [runs_tree datasheet-plots-garbled]
    file copy -force [file join $cases ac_nan.txt] [file join $runs open_loop spec ac ss_hot ac_curve.txt]
    set out [file join $root build tests datasheet-plots-garbled-out]
    file delete -force $out
    list {*}[plots plots --runs $runs --out $out] [file exists $out]
} -result {1 {error: build/tests/datasheet-plots-garbled/open_loop/spec/ac/ss_hot/ac_curve.txt:7: gain_mag is not finite: nan} 0}

test datasheet-area-missing {a signoff report without the area fails} -body {
    set runs [runs_tree datasheet-area-missing]
    file copy -force [file join $cases report_no_area.json] [file join $runs lvs report.json]
    plots read runs $runs
} -result {1 {error: build/tests/datasheet-area-missing/lvs/report.json: no fcamp.area_um2}}

test datasheet-made-missing {a run without the record of its commit and command fails} -body {
    set runs [runs_tree datasheet-made-missing]
    file delete [file join $runs slew made.txt]
    plots read runs $runs
} -result {1 {error: build/tests/datasheet-made-missing/slew/made.txt: missing}}

cleanupTests
