package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases model]

proc script {name args} {
    global root
    set status 0
    if {[catch {exec tclsh [file join $root models $name.tcl] {*}$args 2>@1} output]} {
        set status [lindex $::errorCode 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# a copy of a case folder under build/tests/model, each edit a {file pattern replacement} for regsub
# -line that must match, or {file} alone to delete the file
proc variant {name base edits} {
    global root cases
    set folder [file join $root build tests model $name]
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy [file join $cases $base] $folder
    foreach edit $edits {
        lassign $edit file pattern replacement
        set path [file join $folder $file]
        if {[llength $edit] == 1} {
            file delete $path
            continue
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {![regsub -line $pattern $text $replacement text]} {
            error "$pattern is not in $path"
        }
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

proc compare {model {reference ""}} {
    global cases
    if {$reference eq ""} {
        set reference [file join $cases reference]
    }
    script compare $model $reference
}

proc lastline {output} {
    lindex [split $output \n] end
}

# an edit that gives a figure of the model run another value
proc setting {source name value} {
    switch -- $source {
        row {return [list spec/values.csv "^$name,tt,\[^,\]*," "$name,tt,$value,"]}
        swing {return [list spec/swing/tt/run.log "^$name = .*$" "$name = $value"]}
        offset {return [list spec/offset/tt/run.log "^$name = .*$" "$name = $value"]}
        seq {return [list spec/seq/tt/run.log "^$name = .*$" "$name = $value"]}
    }
}

test model-equal {equal figures agree} -body {
    lassign [compare [file join $cases model]] status output
    list $status [lastline $output] [regexp -line {^\| gbw +\| MHz +\| 16 +\| 16 +\| \+0% +\| 2% +\| +\|$} $output]
} -result {0 {compared 17 figures, 0 outside their tolerance} 1}

# every figure just inside and just outside its tolerance, the reference's figure, the tolerance
# and its kind as written here
set tolerances {
    gain            row     gain                112.5   absolute 0.3
    gbw             row     gbw                 16.0    relative 2
    pm              row     pm                  74.0    absolute 1
    slew_rise       row     slew_rise           17.5    relative 3
    slew_fall       row     slew_fall           13.0    relative 3
    swing_low       row     swing_low           0.29    absolute 0.005
    swing_high      row     swing_high          4.69    absolute 0.005
    gain_0v5        row     gain_swing_low      63.5    absolute 0.5
    gain_1v0        swing   gain_1v0_db         75.0    absolute 0.5
    gain_1v5        swing   gain_1v5_db         78.7    absolute 0.5
    gain_vdd_1v5    swing   gain_vdd_1v5_db     107.5   absolute 0.5
    gain_vdd_1v0    swing   gain_vdd_1v0_db     72.5    absolute 0.5
    gain_vdd_0v5    row     gain_swing_high     61.3    absolute 0.5
    supply_current  row     supply_current      0.47    relative 1
    pd_current      row     pd_current          0.0002  absolute 0.01
    wakeup          row     wakeup              0.9     relative 5
    offset          offset  vos_mv              2.5     relative 1
}

# a case of a figure moved by the edits: the comparison's status, the sign of the figure's
# difference, its status column and the last line
proc judged {command name base edits figure} {
    set folder [variant $name $base $edits]
    lassign [{*}$command $folder] status output
    if {![regexp -line "^\\| $figure +\\|.*\\| (\[+-\])\[^|\]*\\|\[^|\]*\\| *(\\S*) *\\|$" $output -> sign column]} {
        return "no row $figure"
    }
    list $status $sign $column [lastline $output]
}

# for every figure, a case at 0.98 of its tolerance to one side of the reference, which agrees,
# and one at 1.02 to the other side, which fails
proc tolerance_cases {prefix command base count side tolerances} {
    set direction [expr {$side eq "above" ? 1 : -1}]
    set other [expr {$side eq "above" ? "below" : "above"}]
    set signs [expr {$side eq "above" ? {+ -} : {- +}}]
    foreach {figure source name reference kind bar} $tolerances {
        set step [expr {$kind eq "relative" ? $reference * $bar / 100.0 : $bar}]
        set inside [expr {$reference + $direction * 0.98 * $step}]
        set outside [expr {$reference - $direction * 1.02 * $step}]
        test $prefix-inside-$figure "$figure at 0.98 of its tolerance $side agrees" \
            -body [list judged $command $prefix-inside-$figure $base [list [setting $source $name $inside]] $figure] \
            -result [list 0 [lindex $signs 0] {} "compared $count figures, 0 outside their tolerance"]
        test $prefix-outside-$figure "$figure at 1.02 of its tolerance $other fails" \
            -body [list judged $command $prefix-outside-$figure $base [list [setting $source $name $outside]] $figure] \
            -result [list 1 [lindex $signs 1] outside "compared $count figures, 1 outside their tolerance"]
    }
}

tolerance_cases model compare model 17 above $tolerances

test model-offset-sign {an offset read back with the wrong sign fails} -body {
    set folder [variant offset-sign model [list [setting offset vos_mv -2.5]]]
    lassign [compare $folder] status output
    list $status [regexp -line {^\| offset +\| mV +\| -2\.5 +\| 2\.5 +\| -200% +\| 1% +\| outside \|$} $output]
} -result {1 1}

# worst mismatch, against its tolerance
test model-worst-first {the worst mismatch is found when it comes first} -body {
    set folder [variant worst-first model [list [setting row gain 112.77] [setting row wakeup 0.9225]]]
    lassign [compare $folder] status output
    list $status [regexp -line {^worst: gain at 0\.90 of its tolerance$} $output]
} -result {0 1}

test model-worst-last {the worst mismatch is found when it comes last} -body {
    set folder [variant worst-last model [list [setting row gain 112.65] [setting row wakeup 0.9405]]]
    lassign [compare $folder] status output
    list $status [regexp -line {^worst: wakeup at 0\.90 of its tolerance$} $output]
} -result {0 1}

test model-worst-negative {a fall outweighs a smaller rise} -body {
    set folder [variant worst-negative model [list [setting row pm 74.6] [setting row swing_low 0.2865]]]
    lassign [compare $folder] status output
    list $status [regexp -line {^worst: swing_low at 0\.70 of its tolerance$} $output]
} -result {0 1}

# missing and garbled inputs
test model-missing-row {a figure missing from the model's values.csv fails} -body {
    set folder [variant missing-row model {{spec/values.csv {^gbw,tt,.*\n} {}}}]
    lassign [compare $folder] status output
    list $status [regexp {values\.csv has no gbw at 'tt'} $output]
} -result {1 1}

test model-missing-sigma {a reference without its offset sigma fails} -body {
    set folder [variant missing-sigma reference {{spec/values.csv {^offset_sigma,.*\n} {}}}]
    lassign [compare [file join $cases model] $folder] status output
    list $status [regexp {has 0 rows offset_sigma at 'tt, sigma of N samples'} $output]
} -result {1 1}

test model-missing-log {a model run without the offset bench's log fails} -body {
    set folder [variant missing-log model {spec/offset/tt/run.log}]
    lassign [compare $folder] status output
    list $status [regexp {cannot read \S*offset/tt/run\.log} $output]
} -result {1 1}

test model-missing-log-figure {a reference log that prints no gain at 1.0 V fails} -body {
    set folder [variant missing-log-figure reference {{spec/swing/tt/run.log {^gain_1v0_db = .*\n} {}}}]
    lassign [compare [file join $cases model] $folder] status output
    list $status [regexp {run\.log prints no gain_1v0_db} $output]
} -result {1 1}

test model-missing-run {a model run folder that does not exist fails} -body {
    lassign [compare [file join $cases none]] status output
    list $status [regexp {cannot read \S*none/spec/values\.csv} $output]
} -result {1 1}

test model-garbled-value {a value that is not a number fails at its line} -body {
    set folder [variant garbled-value model {{spec/values.csv {^gbw,tt,16\.0,} {gbw,tt,16.0x,}}}]
    lassign [compare $folder] status output
    list $status [regexp {values\.csv:3: value '16\.0x' of gbw is not a number} $output]
} -result {1 1}

test model-garbled-header {a values.csv without its header fails} -body {
    set folder [variant garbled-header model {{spec/values.csv {^row,where,value,unit,netlist\n} {}}}]
    lassign [compare $folder] status output
    list $status [regexp {values\.csv:1: not the header} $output]
} -result {1 1}

test model-garbled-fields {a line of four fields fails} -body {
    set folder [variant garbled-fields model {{spec/values.csv {^pm,tt,74\.0,degree,schematic$} {pm,tt,74.0,degree}}}]
    lassign [compare $folder] status output
    list $status [regexp {values\.csv:4: 4 fields in place of 5} $output]
} -result {1 1}

test model-garbled-twice {a figure given twice fails} -body {
    set folder [variant garbled-twice model {{spec/values.csv {^pm,tt,74\.0,degree,schematic$} "pm,tt,74.0,degree,schematic\npm,tt,75.0,degree,schematic"}}]
    lassign [compare $folder] status output
    list $status [regexp {values\.csv:5: pm at 'tt' is given twice} $output]
} -result {1 1}

test model-garbled-log {a garbled figure in a bench's log fails} -body {
    set folder [variant garbled-log model {{spec/swing/tt/run.log {^gain_1v5_db = .*$} {gain_1v5_db = 7.87x01e+01}}}]
    lassign [compare $folder] status output
    list $status [regexp {run\.log:7: gain_1v5_db = '7\.87x01e\+01' is not a number} $output]
} -result {1 1}

test model-reference-schematic {a reference row run on the schematic fails} -body {
    set folder [variant reference-schematic reference {{spec/values.csv {^wakeup,tt,0\.9,us,layout$} {wakeup,tt,0.9,us,schematic}}}]
    lassign [compare [file join $cases model] $folder] status output
    list $status [regexp {wakeup at 'tt' was run on the schematic, not the layout} $output]
} -result {1 1}

test model-usage {one folder alone is a usage error} -body {
    lindex [script compare [file join $cases model]] 0
} -result 2

# the model of the check, its offset set to the reference's sigma
test model-wrapper {the wrapper sets vos to the offset sigma and keeps the rest} -body {
    lassign [script wrapper [file join $root models fcamp_params.spice] [file join $cases reference]] status output
    set channel [open [file join $root models fcamp_params.spice]]
    set params [read $channel]
    close $channel
    list $status [regexp -line {^\.subckt fcamp vdd vss inp inn out ibias pd vos=2\.5e-3$} $output] \
        [expr {[regsub -line {vos=\S+$} $output {} output] == 1 && [regsub -line {vos=\S+$} $params {} params] == 1
            && $output eq [string trimright $params \n]}]
} -result {0 1 1}

test model-wrapper-no-sigma {the wrapper fails without the reference's offset sigma} -body {
    set folder [variant wrapper-no-sigma reference {{spec/values.csv {^offset_sigma,.*\n} {}}}]
    lassign [script wrapper [file join $root models fcamp_params.spice] $folder] status output
    list $status [regexp {has 0 rows offset_sigma} $output]
} -result {1 1}

# the parameters of a made-up run: GB 10 MHz and 60 degrees, slews of 10 and 8 V/us in the model
# (9.9965 and 7.9995 V/us on the bench's step), a wake-up delay of 0.5 us
proc params {folder} {
    global cases
    script params $folder "commit 0000000 (a case)" [file join $cases sizing.txt]
}

proc param {output name} {
    if {![regexp -line "^\\+ $name=(\\S+)$" $output -> value]} {
        return none
    }
    return $value
}

proc near {value expected tolerance} {
    if {![string is double -strict $value]} {
        return "$value is not a number"
    }
    expr {abs($value - $expected) <= $tolerance * abs($expected) ? "ok" : "$value, not $expected"}
}

test model-params-derived {each parameter as a hand calculation gives it} -body {
    lassign [params [file join $cases signoff]] status output
    set pi [expr {acos(-1)}]
    list $status \
        [near [param $output fp2] [expr {10e6 * sqrt(3)}] 1e-6] \
        [near [param $output gm] [expr {2 * $pi * 10e6 / (sqrt(3) / 2) * 10e-12}] 1e-6] \
        [near [param $output mid_db] [expr {100 + 10 * log10(1 + (1e5 * sqrt(3) / 2 / 10e6) ** 2)}] 1e-9] \
        [near [param $output isrc] 100e-6 1e-4] \
        [near [param $output isnk] 80e-6 1e-4] \
        [near [param $output tdelay] 0.5e-6 1e-4] \
        [near [param $output gm_slope] 0.1 1e-6] \
        [near [param $output iq] 0.49e-3 1e-9] \
        [near [param $output ipd] 1e-9 1e-9] \
        [near [param $output vbias] 0.95 1e-9] \
        [near [param $output lo_end_v] 0.3 1e-9] \
        [near [param $output hi_end_v] 0.3 1e-9] \
        [near [param $output hi2_db] 75 1e-6] \
        [near [param $output lo1_db] 80 1e-6] \
        [regexp -line {vos=0\.003$} $output]
} -result {0 ok ok ok ok ok ok ok ok ok ok ok ok ok ok 1}

test model-params-first-line {the first line names the generator and the run} -body {
    lassign [params [file join $cases signoff]] status output
    lindex [split $output \n] 0
} -result {* generated by models/params.tcl from the sign-off run of commit 0000000 (a case), figures at tt}

test model-params-missing-figure {a run without its phase margin fails} -body {
    set folder [variant params-missing-figure signoff {{spec/values.csv {^pm,tt,.*\n} {}}}]
    lassign [params $folder] status output
    list $status [regexp {has no pm at 'tt'} $output] [regexp {\.subckt} $output]
} -result {1 1 0}

test model-params-missing-log {a swing log without the gain at vdd - 1.0 V fails} -body {
    set folder [variant params-missing-log signoff {{spec/swing/tt/run.log {^gain_vdd_1v0_db = .*\n} {}}}]
    lassign [params $folder] status output
    list $status [regexp {prints no gain_vdd_1v0_db} $output]
} -result {1 1}

test model-params-wake-short {a wake-up shorter than the slewing fails} -body {
    set folder [variant params-wake-short signoff {{spec/values.csv {^wakeup,tt,[^,]*,} {wakeup,tt,0.3,}}}]
    lassign [params $folder] status output
    list $status [regexp {wakeup of 0\.3 us is shorter than the slewing alone} $output]
} -result {1 1}

test model-params-one-end {a temperature with one common mode of gbw_cm_ends fails} -body {
    set folder [variant params-one-end signoff {{spec/values.csv {^gbw_cm_ends,tt temp=125 vcm=3\.5,.*\n} {}}}]
    lassign [params $folder] status output
    list $status [regexp {tt temp=125 has 1 common modes in place of 2} $output]
} -result {1 1}

test model-params-no-samples {a run without offset samples fails} -body {
    set folder [variant params-no-samples signoff {spec/offset/tt_sample_1/run.log spec/offset/tt_sample_2/run.log spec/offset/tt_sample_3/run.log}]
    lassign [params $folder] status output
    list $status [regexp {cannot read \S*tt_sample_\d/run\.log} $output]
} -result {1 1}

# fcamp_ls: the level shifter's model on its own, in decks of tests/cases/model, with the model
# compiled from the source here
proc shifter {deck} {
    global root cases
    if {[catch {exec make -s -C $root build/models/lshv.osdi} message]} {
        error "make build/models/lshv.osdi: $message"
    }
    set folder [file join $root build tests model shifter-$deck]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "osdi [file join $root build models lshv.osdi]"
    close $channel
    set failed [catch {exec sh -c {cd "$1" && exec ngspice -b "$2" > run.log 2>&1} sh $folder \
        [file join $cases shifter_$deck.spice]}]
    set channel [open [file join $folder run.log]]
    set log [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            set failed 1
        }
        if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    if {$failed} {
        return [dict create]
    }
    return $figures
}

# the figures of a deck to three decimals, none for a figure that it did not give
proc printed {figures names} {
    set values {}
    foreach name $names {
        if {[dict exists $figures $name]} {
            lappend values [format %.3f [dict get $figures $name]]
        } else {
            lappend values none
        }
    }
    return $values
}

test model-ls-threshold {pd follows pd_lv through half of vddl, whatever vdd, both ways} -body {
    printed [shifter threshold] {up_1v8 down_1v8 up_1v62 down_1v62 up_1v98 down_1v98}
} -result {0.900 0.900 0.810 0.810 0.990 0.990}

test model-ls-release {pd is held high below the release level, which is the parameter} -body {
    printed [shifter release] {pd_no_lv release release_early pd_below pd_tied_least loss}
} -result {5.000 1.300 1.000 5.000 5.000 1.300}

test model-ls-edges {each delay is its parameter, pd swings rail to rail and vdd carries istatic} -body {
    printed [shifter edges] {delay_rise_ns delay_fall_ns pd_high pd_low idd_na}
} -result {1.000 2.000 5.000 0.000 1.000}

# fcamp_ls's parameters: the level shifter's from a made-up lshv run
proc ls_params {folder} {
    script ls_params $folder "commit 0000000 (a case)"
}

test model-ls-params-derived {the level shifter's parameters from the run, beside fcamp's own subcircuit} -body {
    lassign [ls_params [file join $cases lshv]] status output
    list $status \
        [param $output delay_rise] [param $output delay_fall] [param $output release_level] [param $output istatic] \
        [regexp -line {^\.subckt fcamp_ls vdd vss vddl inp inn out ibias pd_lv$} $output] \
        [regexp -line {^X1 vdd vss inp inn out ibias pd fcamp$} $output] \
        [regexp -line {^N2 vdd vss vddl pd_lv pd lshv_va$} $output]
} -result {0 1e-09 2e-09 1.3 5e-10 1 1 1}

test model-ls-params-first-line {the first line names the generator and the lshv run} -body {
    lassign [ls_params [file join $cases lshv]] status output
    lindex [split $output \n] 0
} -result {* generated by models/ls_params.tcl from the lshv run of commit 0000000 (a case), figures at tt}

test model-ls-params-missing-row {an lshv run without its release level fails} -body {
    set folder [variant ls-params-missing-row lshv {{spec/values.csv {^release_level,tt,.*\n} {}}}]
    lassign [ls_params $folder] status output
    list $status [regexp {has no release_level at 'tt'} $output] [regexp {\.subckt} $output]
} -result {1 1 0}

test model-ls-params-schematic {an lshv run on the schematic fails} -body {
    set folder [variant ls-params-schematic lshv {{spec/values.csv {^delay_fall,tt,2\.0,ns,layout$} {delay_fall,tt,2.0,ns,schematic}}}]
    lassign [ls_params $folder] status output
    list $status [regexp {delay_fall at 'tt' was run on the schematic, not the layout} $output]
} -result {1 1}

test model-ls-params-zero {a release level of 0 V fails} -body {
    set folder [variant ls-params-zero lshv {{spec/values.csv {^release_level,tt,1\.3,} {release_level,tt,0,}}}]
    lassign [ls_params $folder] status output
    list $status [regexp {release_level of 0 from \S+ is not positive} $output]
} -result {1 1}

test model-ls-params-committed {the committed fcamp_ls model runs fcamp's subcircuit, a cell of its configuration} -body {
    set channel [open [file join $root models fcamp_ls_params.spice]]
    set block [read $channel]
    close $channel
    set channel [open [file join $root models fcamp_ls_model.toml]]
    set config [read $channel]
    close $channel
    list [regexp -line {^X1 vdd vss inp inn out ibias pd fcamp$} $block] \
        [regexp {\nname = "fcamp"\nports = "vdd vss inp inn out ibias pd"\nschematic = "models/fcamp_params\.spice"\n} $config] \
        [regexp -line {^\.model fcamp_va} $block]
} -result {1 1 0}

# fcamp_ls's comparison: its own figures and those that it shares with fcamp's
proc compare_ls {model {reference ""}} {
    global cases
    if {$reference eq ""} {
        set reference [file join $cases ls_reference]
    }
    script compare fcamp_ls $model $reference
}

test model-ls-equal {equal figures of fcamp_ls agree} -body {
    lassign [compare_ls [file join $cases ls_model]] status output
    list $status [lastline $output] [regexp -line {^\| no_lv_current_seq +\| uA +\| 0\.0004 +\| 0\.0004 +\| \+0 uA +\| 0\.01 uA +\| +\|$} $output]
} -result {0 {compared 10 figures, 0 outside their tolerance} 1}

set ls_tolerances {
    gain                row     gain            112.5   absolute 0.3
    gbw                 row     gbw             16.0    relative 2
    pm                  row     pm              74.0    absolute 1
    slew_rise           row     slew_rise       17.5    relative 3
    slew_fall           row     slew_fall       13.0    relative 3
    supply_current      row     supply_current  0.47    relative 1
    pd_current          row     pd_current      0.0004  absolute 0.01
    wakeup              row     wakeup          0.9     relative 5
    no_lv_current       row     no_lv_current   0.0004  absolute 0.01
    no_lv_current_seq   seq     idd_seq_ua      0.0004  absolute 0.01
}
tolerance_cases model-ls compare_ls ls_model 10 below $ls_tolerances

test model-ls-worst-first {the worst of fcamp_ls's own figures is found when it comes first} -body {
    set folder [variant ls-worst-first ls_model [list [setting row no_lv_current 0.0094] [setting seq idd_seq_ua 0.0034]]]
    lassign [compare_ls $folder] status output
    list $status [regexp -line {^worst: no_lv_current at 0\.90 of its tolerance$} $output]
} -result {0 1}

test model-ls-worst-last {the worst of fcamp_ls's own figures is found when it comes last} -body {
    set folder [variant ls-worst-last ls_model [list [setting row no_lv_current 0.0034] [setting seq idd_seq_ua 0.0094]]]
    lassign [compare_ls $folder] status output
    list $status [regexp -line {^worst: no_lv_current_seq at 0\.90 of its tolerance$} $output]
} -result {0 1}

test model-ls-missing-row {a model run without no_lv_current fails} -body {
    set folder [variant ls-missing-row ls_model {{spec/values.csv {^no_lv_current,tt,.*\n} {}}}]
    lassign [compare_ls $folder] status output
    list $status [regexp {values\.csv has no no_lv_current at 'tt'} $output]
} -result {1 1}

test model-ls-missing-reference-row {a reference without no_lv_current_seq fails} -body {
    set folder [variant ls-missing-reference-row ls_reference {{spec/values.csv {^no_lv_current_seq,tt,.*\n} {}}}]
    lassign [compare_ls [file join $cases ls_model] $folder] status output
    list $status [regexp {values\.csv has no no_lv_current_seq at 'tt'} $output]
} -result {1 1}

test model-ls-missing-log {a model run without the seq bench's log fails} -body {
    set folder [variant ls-missing-log ls_model {spec/seq/tt/run.log}]
    lassign [compare_ls $folder] status output
    list $status [regexp {cannot read \S*seq/tt/run\.log} $output]
} -result {1 1}

test model-ls-missing-log-figure {a seq log that prints no idd_seq_ua fails} -body {
    set folder [variant ls-missing-log-figure ls_model {{spec/seq/tt/run.log {^idd_seq_ua = .*\n} {}}}]
    lassign [compare_ls $folder] status output
    list $status [regexp {run\.log prints no idd_seq_ua} $output]
} -result {1 1}

test model-ls-garbled-value {a value of fcamp_ls that is not a number fails at its line} -body {
    set folder [variant ls-garbled-value ls_model {{spec/values.csv {^no_lv_current,tt,0\.0004,} {no_lv_current,tt,0.0004 uA,}}}]
    lassign [compare_ls $folder] status output
    list $status [regexp {values\.csv:10: value '0\.0004 uA' of no_lv_current is not a number} $output]
} -result {1 1}

test model-ls-garbled-header {a reference values.csv without its header fails} -body {
    set folder [variant ls-garbled-header ls_reference {{spec/values.csv {^row,where,value,unit,netlist\n} {}}}]
    lassign [compare_ls [file join $cases ls_model] $folder] status output
    list $status [regexp {values\.csv:1: not the header} $output]
} -result {1 1}

test model-ls-garbled-log {a garbled idd_seq_ua in the seq log fails} -body {
    set folder [variant ls-garbled-log ls_model {{spec/seq/tt/run.log {^idd_seq_ua = .*$} {idd_seq_ua = 4.0e-04x}}}]
    lassign [compare_ls $folder] status output
    list $status [regexp {run\.log:8: idd_seq_ua = '4\.0e-04x' is not a number} $output]
} -result {1 1}

test model-ls-fcamp-reference {fcamp's reference run given to fcamp_ls's comparison fails} -body {
    lassign [compare_ls [file join $cases ls_model] [file join $cases reference]] status output
    list $status [regexp {has no pd_current at 'tt'|has no no_lv_current at 'tt'} $output]
} -result {1 1}

test model-ls-unknown-design {a design without a model is a usage error} -body {
    lassign [script compare lshv [file join $cases ls_model] [file join $cases ls_reference]] status output
    list $status $output
} -result {2 {compare: no model of lshv, only of fcamp and fcamp_ls}}

test model-check-usage {models/check with three arguments or an unknown design is a usage error} -body {
    set statuses {}
    foreach arguments {{fcamp_ls a b} {lshv build/signoff/lshv}} {
        lappend statuses [catch {exec [file join $root models check] {*}$arguments 2>@1}] [lindex $::errorCode 2]
    }
    set statuses
} -result {1 2 1 2}

cleanupTests
