package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] fcsize_lib.tcl]

set verify_cases [file join $root tests cases verify]
set fixture [file join $root tests fixtures verify]
set verify_scratch [file join $root build tests verify]
file mkdir $verify_scratch

set fcamp_schematic [file join $root design fcamp fcamp.sch]
set fcamp_conditions {
    vdd 5.0 cl 10e-12 ibias 10e-6 vcm 2.5 step_low 1.5 step_high 3.5
    nodes {nb1 pb1 pb2 nb2 nb3 pb3 tail fl fr} devices {M1 M3}
}

set hand_base {gm1 1e-3 gb 15e6 slew 12e6 gain 2e5 idd 4e-4 nodes {tail 1.2 fl 4.8}}
set simulated_base {gm1 1e-3 gb 15e6 sr_rise 12e6 sr_fall 12e6 gain 2e5 idd 4e-4 nodes {tail 1.2 fl 4.8}}

# the FCSIZE message of a script, or what happened instead
proc refused_with {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] ne "FCSIZE"} {
            return "internal error: $message"
        }
        return $message
    }
    return "no failure"
}

proc row_of {rows figure} {
    foreach row $rows {
        if {[lindex $row 0] eq $figure} {
            return $row
        }
    }
    return none
}

# the verdict on one figure when the simulated one is changed
proc verdict_with {figure value} {
    global hand_base simulated_base
    set simulated $simulated_base
    if {[string match v(*) $figure]} {
        dict set simulated nodes [string range $figure 2 end-1] $value
    } else {
        dict set simulated $figure $value
    }
    set rows [fcsize::verify::compare $hand_base $simulated $fcsize::verify::tolerances]
    return [lindex [row_of $rows $figure] end]
}

proc within {value expected fraction} {
    if {![string is double -strict $value]} {
        return "read $value, expected $expected"
    }
    if {abs($value / $expected - 1.0) > $fraction} {
        return "read $value, expected $expected within [expr {100 * $fraction}] %"
    }
    return ok
}

# fcamp at tt: gm1, GB, gain above 90 dB, both slews and the supply current, near the committed
# schematic's figures or those of the 14-unit fcamp that the fixture was captured from
set fcamp_expected {gm1_near 1.1e-3 gb_near 17e6 sr_rise_near 17e6 sr_fall_near 13.7e6 idd_near 0.47e-3}
set fixture_expected {gm1_near 1.0e-3 gb_near 15e6 sr_rise_near 13.2e6 sr_fall_near 13.2e6 idd_near 0.4e-3}

proc fcamp_figures {expected gm1 gb gain sr_rise sr_fall idd} {
    dict with expected {
        list [within $gm1 $gm1_near 0.1] [within $gb $gb_near 0.1] [expr {$gain > 31623 ? "ok" : "gain $gain"}] \
            [within $sr_rise $sr_rise_near 0.1] [within $sr_fall $sr_fall_near 0.1] [within $idd $idd_near 0.1]
    }
}

# bin/fcsize verify with fcsize::hand_figures replaced by one that returns hand
proc verify_cli {hand args} {
    global root verify_scratch
    set script [file join $verify_scratch stub.tcl]
    set channel [open $script w]
    puts $channel [list lappend auto_path $root]
    puts $channel "package require fcsize"
    puts $channel [list proc fcsize::hand_figures {spec process {corners {}}} [list return $hand]]
    puts $channel {exit [fcsize::main $argv]}
    close $channel
    set out [file join $verify_scratch stub.out]
    set err [file join $verify_scratch stub.err]
    set status 0
    if {[catch {exec tclsh $script verify {*}$args > $out 2> $err}]} {
        set status [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
    }
    return [list $status [tcltest::viewFile $out] [tcltest::viewFile $err]]
}

proc table_rows {text} {
    set rows [dict create]
    foreach line [lrange [split $text \n] 1 end] {
        dict set rows [lindex $line 0] [lindex $line end]
    }
    return $rows
}

# each tolerance just inside and just past, above and below the hand figure
foreach {figure factor expected} {
    gm1     1.149  pass   gm1     1.151  MISS   gm1     0.8704 pass   gm1     0.8687 MISS
    gb      1.149  pass   gb      1.151  MISS   gb      0.8704 pass   gb      0.8687 MISS
    sr_rise 1.149  pass   sr_rise 1.151  MISS   sr_rise 0.8704 pass   sr_rise 0.8687 MISS
    sr_fall 1.149  pass   sr_fall 1.151  MISS   sr_fall 0.8704 pass   sr_fall 0.8687 MISS
    idd     1.149  pass   idd     1.151  MISS   idd     0.8704 pass   idd     0.8687 MISS
    gain    1.399  pass   gain    1.401  MISS   gain    0.7150 pass   gain    0.7136 MISS
} {
    test "verify-compare-$figure-$factor" "$figure at $factor times its hand figure: $expected" -body {
        verdict_with $figure [expr {[dict get $simulated_base $figure] * $factor}]
    } -result $expected
}

foreach {figure value expected} {
    v(tail) 1.349 pass   v(tail) 1.351 MISS   v(tail) 1.051 pass   v(tail) 1.049 MISS
    v(fl)   4.949 pass   v(fl)   4.951 MISS   v(fl)   4.651 pass   v(fl)   4.649 MISS
} {
    test "verify-compare-$figure-$value" "$figure at $value V: $expected" -body {
        verdict_with $figure $value
    } -result $expected
}

test verify-compare-unequal {the ratio is simulated over hand, in either order} -body {
    set high $simulated_base
    dict set high gb 30e6
    set low $simulated_base
    dict set low gb 7.5e6
    list [row_of [fcsize::verify::compare $hand_base $high $fcsize::verify::tolerances] gb] \
        [row_of [fcsize::verify::compare $hand_base $low $fcsize::verify::tolerances] gb]
} -result {{gb 15e6 30e6 2.0 0.15 MISS} {gb 15e6 7.5e6 0.5 0.15 MISS}}

test verify-compare-all {every figure gives a row, slew against both edges} -body {
    lmap row [fcsize::verify::compare $hand_base $simulated_base $fcsize::verify::tolerances] {
        list [lindex $row 0] [lindex $row end]
    }
} -result {{gm1 pass} {gb pass} {gain pass} {sr_rise pass} {sr_fall pass} {idd pass} {v(tail) pass} {v(fl) pass}}

# a figure that cannot be compared is an error, never a pass
foreach {name side change expected} {
    hand-absent        hand      {dict unset values gb}            {gb: no hand figure}
    simulated-absent   simulated {dict unset values sr_fall}       {sr_fall: no simulated figure}
    simulated-zero     simulated {dict set values gm1 0}           {gm1: simulated figure 0 is not above zero, so no ratio is taken}
    hand-negative      hand      {dict set values gain -2e5}       {gain: hand figure -2e5 is not above zero, so no ratio is taken}
    hand-word          hand      {dict set values idd abc}         {idd: hand figure 'abc' is not a finite number}
    simulated-nan      simulated {dict set values gb NaN}          {gb: simulated figure 'NaN' is not a finite number}
    simulated-inf      simulated {dict set values gb Inf}          {gb: simulated figure 'Inf' is not a finite number}
    node-absent        simulated {dict unset values nodes tail}    {tail: no simulated node figure}
    node-word          hand      {dict set values nodes fl high}   {fl: hand node figure 'high' is not a finite number}
    nodes-absent       hand      {dict unset values nodes}         {nodes: no hand node voltages}
} {
    test "verify-compare-$name" "no comparison: $change" -body {
        set hand $hand_base
        set simulated $simulated_base
        set values [set $side]
        eval $change
        set $side $values
        refused_with {fcsize::verify::compare $hand $simulated $fcsize::verify::tolerances}
    } -result $expected
}

test verify-compare-tolerance-absent {a figure without a tolerance is an error} -body {
    refused_with {fcsize::verify::compare $hand_base $simulated_base {gm1 0.15 gb 0.15 slew 0.15 idd 0.15 nodes 0.15}}
} -result {gain: no tolerance}

test verify-table {the table prints each row in its unit} -body {
    set simulated $simulated_base
    dict set simulated gm1 2e-3
    dict set simulated nodes fl 4.9
    fcsize::verify::table [fcsize::verify::compare $hand_base $simulated $fcsize::verify::tolerances]
} -result {figure                hand       simulated       ratio  tolerance  verdict
gm1               1,000 uS        2,000 uS       2.000       15 %  MISS
gb               15.00 MHz       15.00 MHz       1.000       15 %  pass
gain           200,000 V/V     200,000 V/V       1.000       40 %  pass
sr_rise         12.00 V/us      12.00 V/us       1.000       15 %  pass
sr_fall         12.00 V/us      12.00 V/us       1.000       15 %  pass
idd               400.0 uA        400.0 uA       1.000       15 %  pass
v(tail)            1.200 V         1.200 V    +0.000 V     0.15 V  pass
v(fl)              4.800 V         4.900 V    +0.100 V     0.15 V  pass}

# the output of one run of the deck on fcamp, kept with its deck and netlist
test verify-parse-fixture {the captured output gives the figures of fcamp} -body {
    set deck [file join $fixture deck.spice]
    set figures [fcsize::verify::parse [fcsize::verify::read_output [file join $fixture ngspice.out]] $deck]
    list [lsort [dict keys $figures]] {*}[fcamp_figures $::fixture_expected [dict get $figures gm_m1] [dict get $figures gb] \
        [dict get $figures gain] [dict get $figures sr_rise] [dict get $figures sr_fall] [dict get $figures idd]]
} -result {{gain gb gm_m1 gm_m3 id_m1 id_m3 idd sr_fall sr_rise v_fl v_fr v_nb1 v_nb2 v_nb3 v_pb1 v_pb2 v_pb3 v_tail} ok ok ok ok ok ok}

foreach {file expected} {
    not_number.out {gb on output line 45 is '1.511O48e+07', not a finite number}
    nan.out        {gain on output line 44 is 'nan', not a finite number}
    missing.out    {output has no sr_fall}
    duplicate.out  {idd printed twice, again on output line 36}
    error.out      {ngspice failed, output line 44: Error: no such vector loop}
    empty.out      {output has no idd, gain, gb, sr_rise, sr_fall, gm_m1, id_m1, gm_m3, id_m3, v_nb1, v_pb1, v_pb2, v_nb2, v_nb3, v_pb3, v_tail, v_fl, v_fr}
} {
    test "verify-parse-$file" "a garbled output fails and names the deck: $file" -body {
        set deck [file join $fixture deck.spice]
        set text [fcsize::verify::read_output [file join $verify_cases $file]]
        set message [refused_with {fcsize::verify::parse $text $deck}]
        expr {$message eq "$deck: $expected" ? "ok" : $message}
    } -result ok
}

# real ngspice runs of decks that fail
foreach {file expected} {
    broken.spice {ngspice exited with status 1*}
    silent.spice {output has no idd, gain, gb, sr_rise, sr_fall}
} {
    test "verify-run-$file" "a failed run names the deck: $file" -body {
        set folder [file join $verify_scratch [file rootname $file]]
        file delete -force $folder
        file mkdir $folder
        set deck [file join $folder deck.spice]
        file copy [file join $verify_cases $file] $deck
        set message [refused_with {fcsize::verify::run $deck}]
        expr {[string match "$deck: $expected" $message] ? "ok" : $message}
    } -result ok
}

test verify-simulate-no-schematic {a schematic that does not exist} -body {
    set missing [file join $verify_cases nosuch.sch]
    expr {[refused_with {fcsize::verify::simulate $missing $fcamp_conditions $verify_scratch}]
        eq "$missing: no such schematic"}
} -result 1

test verify-simulate-no-condition {conditions without the load} -body {
    set conditions $fcamp_conditions
    dict unset conditions cl
    refused_with {fcsize::verify::simulate $fcamp_schematic $conditions $verify_scratch}
} -result {conditions: no cl}

test verify-simulate-no-device {a device that the netlist does not hold} -body {
    set conditions $fcamp_conditions
    dict set conditions devices {M1 M99}
    refused_with {fcsize::verify::simulate $fcamp_schematic $conditions [file join $verify_scratch no-device]}
} -result {device M99 is not in the netlist}

# one full run on fcamp, and the second calculation of GB and slew from its own op
test verify-simulate-fcamp {fcamp at tt, with GB near gm1 / (2 pi CL) and slew near I3 / CL} -body {
    set folder [file join $verify_scratch simulate]
    set result [fcsize::verify::simulate $fcamp_schematic $fcamp_conditions $folder]
    set gm1 [dict get $result gm M1]
    set cl [dict get $fcamp_conditions cl]
    set slew [expr {[dict get $result id M3] / $cl}]
    concat [fcamp_figures $::fcamp_expected $gm1 [dict get $result gb] [dict get $result gain] \
            [dict get $result sr_rise] [dict get $result sr_fall] [dict get $result idd]] \
        [within [dict get $result gb] [expr {$gm1 / (2 * acos(-1) * $cl)}] 0.1] \
        [within [dict get $result sr_rise] $slew 0.15] [within [dict get $result sr_fall] $slew 0.15] \
        [list [lsort [dict keys [dict get $result nodes]]]]
} -result {ok ok ok ok ok ok ok ok ok {fl fr nb1 nb2 nb3 pb1 pb2 pb3 tail}}

# fcamp's simulated figures, rounded, as a stand-in for fcsize::hand_figures
set stub_hand [dict create gm1 1.1e-3 gb 17e6 slew 15.3e6 gain 4.4e5 idd 0.47e-3 \
    nodes {nb1 0.91 pb1 3.88 pb2 3.65 nb2 1.08 nb3 3.45 pb3 2.56 tail 1.23 fl 4.80 fr 4.80} \
    conditions $fcamp_conditions]

test verify-command-pass {figures near the simulated ones pass} -body {
    lassign [verify_cli $stub_hand [file join $root specs fcamp.spec] --process sky130 \
        --constants [file join $cases sky130] --schematic $fcamp_schematic --folder [file join $verify_scratch command]] status output message
    list $status [lsort -unique [dict values [table_rows $output]]] $message
} -result {0 pass {}}

test verify-command-gm1-doubled {a doubled gm1 misses and fails the command} -body {
    set hand $stub_hand
    dict set hand gm1 2.0e-3
    lassign [verify_cli $hand [file join $root specs fcamp.spec] --process sky130 \
        --constants [file join $cases sky130] --schematic $fcamp_schematic --folder [file join $verify_scratch command]] status output message
    set rows [table_rows $output]
    list $status [dict get $rows gm1] [dict get $rows gb] [string trim $message]
} -result {1 MISS pass {fcsize: verify: gm1 outside tolerance}}

test verify-command-no-schematic {verify needs --schematic} -body {
    lassign [fcsize_cli verify [file join $root specs fcamp.spec] --process sky130] status output message
    list $status $output [string match "fcsize: fcsize verify needs --schematic*" $message]
} -result {2 {} 1}

test verify-command-textbook {verify simulates only the sky130 sizing} -body {
    lindex [fcsize_cli verify [file join $root specs fcamp.spec] --process textbook \
        --schematic $fcamp_schematic] 0
} -result 2

# fcsize's own hand figures for fcamp beside the committed schematic at tt
test verify-fcamp {every hand figure of fcamp is within its tolerance of the simulation} -body {
    lassign [fcsize_cli verify [file join $root specs fcamp.spec] --process sky130 \
        --constants [file join $cases sky130] --schematic $fcamp_schematic \
        --folder [file join $verify_scratch fcamp]] status output message
    list $status [lsort -unique [dict values [table_rows $output]]] [string trim $message]
} -result {0 pass {}}

cleanupTests
