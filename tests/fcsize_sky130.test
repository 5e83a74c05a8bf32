package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] fcsize_lib.tcl]

set constants [file join $cases sky130]
set fcamp_spec [fcsize::read_spec [file join $root specs fcamp.spec]]
set corners [fcsize::read_sky130 $constants tt ss_cold ss_hot]
set tt [dict get $corners tt]
set others [dict remove $corners tt]

proc sky130 {changes} {
    global fcamp_spec tt others
    set spec $fcamp_spec
    foreach {key value} $changes {
        dict set spec $key $value
    }
    fcsize::design_sky130 $spec $tt $others
}

proc sky130_refusal {changes} {
    if {[catch {sky130 $changes} message options]} {
        if {[dict get $options -errorcode] ne "FCSIZE"} {
            return "internal error: $message"
        }
        return $message
    }
    return none
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set fcamp [sky130 {}]

# steps against the same relations worked from the constants file
test sky130-step1-units {I3 is 16 units of ibias} -body {
    list [dict get $fcamp tail_units] [fixed [expr {[dict get $fcamp i3] * 1e6}] 3]
} -result {16 160.000}

test sky130-step1-round-up {a slew target between units takes the next unit} -body {
    list [dict get [sky130 {slew_target 13.01e6}] tail_units] [dict get [sky130 {slew_target 12.99e6}] tail_units]
} -result {14 13}

test sky130-step3 {S4 = 2 I4 / (KP'p VSD(sat)^2) with the tt constants} -body {
    set expected [expr {2.0 * 1.23 * 160e-6 / ([dict get $tt kp_p] * 0.13 ** 2)}]
    near [dict get $fcamp s4] $expected 1e-9
} -result 1

test sky130-step5 {S1 = (2 pi GB CL)^2 / (KP'n I3)} -body {
    set gm [expr {2.0 * acos(-1.0) * 15.5e6 * 10e-12}]
    near [dict get $fcamp s1] [expr {$gm ** 2 / ([dict get $tt kp_n] * 160e-6)}] 1e-9
} -result 1

test sky130-step6-body-effect {VT1 at the tail's VSB, ss -40 C, is above VT at VSB = 0 and closes the loop} -body {
    set cold [dict get $others ss_cold]
    set vt1 [dict get $fcamp vt1_cold]
    set tail [dict get $fcamp v_tail_cold]
    list [expr {$vt1 > [dict get $cold vt_n] + 0.05}] \
        [near [expr {$tail + $vt1 + [dict get $fcamp vov1]}] 1.5 1e-6] \
        [near $vt1 [fcsize::vt_at $cold n $tail test] 1e-6]
} -result {1 1 1}

test sky130-step6-margin {M3 is sized for VDS(sat) = tail - tail_margin at ss -40 C} -body {
    set cold [dict get $others ss_cold]
    set head [expr {[dict get $fcamp v_tail_cold] - 0.24}]
    near [dict get $fcamp s3] [expr {2.0 * 160e-6 / ([dict get $cold kp_n] * $head ** 2)}] 1e-9
} -result 1

# headroom of step 6 just past 50 mV and just inside it
set tail_cold [dict get $fcamp v_tail_cold]
test sky130-step6-past {tail_margin leaving 49 mV to M3 is refused} -body {
    string match "step 6: VDS(sat) of M3*not above 0.05 V" \
        [sky130_refusal [list tail_margin [expr {$tail_cold - 0.049}]]]
} -result 1

test sky130-step6-inside {tail_margin leaving 51 mV to M3 sizes, with a tail unit of 121 um allowed} -body {
    sky130_refusal [list tail_margin [expr {$tail_cold - 0.051}] finger_w_max 200e-6]
} -result none

test sky130-step6-no-cold {without the ss_cold constants step 6 stops} -body {
    catch {fcsize::design_sky130 $fcamp_spec $tt [dict remove $others ss_cold]} message
    set message
} -result {step 6: the ss_cold constants are missing}

test sky130-missing-key {a specification without the sky130 keys is refused by name} -body {
    set spec [dict remove $fcamp_spec protect_drop l_switch]
    catch {fcsize::design_sky130 $spec $tt $others} message
    set message
} -result {the sky130 constants need key protect_drop, l_switch in the specification}

test sky130-zero-key {a sky130 key of zero is refused} -body {
    sky130_refusal {margin_source_n 0}
} -result {margin_source_n: must be above zero, read 0}

# the stacked replicas hold the source devices at VDS(sat) plus the margin
test sky130-replica-round-trip {replica_vds undoes narrowing, both orders of the overdrives} -body {
    list [fixed [fcsize::replica_vds [fcsize::narrowing 0.23 0.13 0.10] 0.13 0.10] 6] \
        [fixed [fcsize::replica_vds [fcsize::narrowing 0.23 0.10 0.13] 0.10 0.13] 6]
} -result {0.230000 0.230000}

test sky130-replica-margin {VSD of M4 at tt is VSD(sat) + margin_source_p, VDS of M10 likewise} -body {
    list [fixed [dict get $fcamp vsd4] 3] [fixed [dict get $fcamp vds10] 3] \
        [fixed [expr {5.0 - [dict get $fcamp nodes fr]}] 3] [fixed [dict get $fcamp nodes sr] 3]
} -result {0.230 0.210 0.230 0.210}

test sky130-replica-density {MB3 is M4 at 20 uA and the same current density} -body {
    set m4 [dict get $fcamp devices M4]
    set mb3 [dict get $fcamp devices MB3]
    near [expr {[dict get $mb3 w] / 20e-6}] [expr {[dict get $m4 w] / [dict get $m4 i]}] 0.002
} -result 1

# protection gate stacks
test sky130-stack-unreachable {nb3 of 4.9 V needs more than two diodes} -body {
    string match "nb3 stack:*" [sky130_refusal {vg_protect_n 4.9}]
} -result 1

test sky130-stack-low {pb3 at 0.2 V leaves 4.8 V across two diodes, refused} -body {
    string match "pb3 stack:*" [sky130_refusal {vg_protect_p 0.2}]
} -result 1

# on 7 V, so that the pb3 stack still reaches a gate this high
foreach {name overdrive expected} {past 0.049 1 inside 0.051 0} {
    test sky130-protect-headroom-$name "pb3 leaving M7P [expr {$overdrive * 1000}] mV of overdrive at vout_max" -body {
        set vt [fcsize::vt_at $tt p [expr {7.0 - 4.74}] test]
        string match "step 3: VSG - VT of M7P*" \
            [sky130_refusal [list vdd 7 vg_protect_p [expr {4.74 - $vt - $overdrive}]]]
    } -result $expected
}

# tables
test sky130-lookup-midpoint {halfway between two VDS points is the mean} -body {
    set half [expr {0.5 * ([dict get $tt lambda_n_vds_0.3] + [dict get $tt lambda_n_vds_0.4])}]
    near [fcsize::lambda_at $tt n 1e-6 0.35 test] $half 1e-12
} -result 1

test sky130-lookup-below {VDS of 99 mV is outside the table} -body {
    catch {fcsize::lambda_at $tt n 1e-6 0.099 M9P} message
    set message
} -result {M9P: VDS: 0.099 V is outside the extracted range 0.1 V to 4 V}

test sky130-lookup-above {VSB of 3.01 V is outside the table} -body {
    catch {fcsize::vt_at $tt p 3.01 M7P} message
    set message
} -result {M7P: VSB: 3.01 V is outside the extracted range 0 V to 3 V}

test sky130-lookup-ends {the table's own end points are read} -body {
    list [near [fcsize::lambda_at $tt p 1e-6 4 test] [dict get $tt lambda_p_vds_4] 1e-12] \
        [near [fcsize::vt_at $tt n 0 test] [dict get $tt vt_n] 1e-12]
} -result {1 1}

# gds/ID by channel length, with the two tables of one type set far apart
proc two_tables {type short long} {
    global tt
    set process $tt
    foreach vds $fcsize::vds_points {
        dict set process lambda_${type}_vds_$vds $short
        dict set process lambda_${type}_l2_vds_$vds $long
    }
    return $process
}

foreach {type short long} {p 0.3 0.1 p 0.1 0.3 n 0.2 0.05 n 0.05 0.2} {
    test "sky130-lambda-length-$type-$short-$long" "1 um reads $short and 2 um reads $long ($type)" -body {
        set process [two_tables $type $short $long]
        lmap length {1e-6 1.0000000000000002e-06 2e-6 2.0000000000000003e-06} {
            format %.3g [fcsize::lambda_at $process $type $length 0.35 test]
        }
    } -result [list $short $short $long $long]
}

test sky130-lambda-length-cascode {a cascode takes ro from the table of its own length} -body {
    set process [two_tables p 0.3 0.1]
    lmap length {1e-6 2e-6} {
        set device [fcsize::instance p 20e-6 $length 1 100e-6]
        format %.4g [lindex [fcsize::cascode $process $device 0.35 0.2 1e6 M7] 2]
    }
} -result {3.333e+04 1e+05}

foreach {length shown} {1.5e-6 1.5 0.999e-6 0.999 2.002e-6 2.002 4e-6 4} {
    test "sky130-lambda-length-none-$shown" "L of $shown um has no table" -body {
        catch {fcsize::lambda_at $tt p $length 0.35 M5} message
        set message
    } -result "M5: no gds/ID table at L = $shown um, only at 1 um and 2 um"
}

test sky130-lambda-length-step8 {step 8 stops at the first device whose length has no table} -body {
    list [sky130_refusal {l_source_p 1.5e-6}] [sky130_refusal {l_cascode_p 3e-6}] \
        [sky130_refusal {l_cascode_n 3e-6}]
} -result [list "M5: no gds/ID table at L = 1.5 um, only at 1 um and 2 um" \
    "M7: no gds/ID table at L = 3 um, only at 1 um and 2 um" \
    "M9: no gds/ID table at L = 3 um, only at 1 um and 2 um"]

# M4 and M5 at 2 um: gds5 follows the ratio of the two tables at VSD of M5, and the gain
# rises with the extracted tables and falls with a 2 um table set above the 1 um one
set fcamp_l1 [sky130 {l_source_p 1e-6}]
set fcamp_l2 [sky130 {l_source_p 2e-6}]
test sky130-lambda-length-gain {gds5 and Avd at l_source_p = 2 um against 1 um} -body {
    set vsd5 [expr {5.0 - [dict get $fcamp_l1 nodes fr]}]
    set ratio [expr {[fcsize::lambda_at $tt p 2e-6 $vsd5 test] / [fcsize::lambda_at $tt p 1e-6 $vsd5 test]}]
    set high $tt
    foreach vds $fcsize::vds_points {
        dict set high lambda_p_l2_vds_$vds [expr {2.0 * [dict get $tt lambda_p_vds_$vds]}]
    }
    set spec $fcamp_spec
    dict set spec l_source_p 2e-6
    set raised [fcsize::design_sky130 $spec $high $others]
    list [expr {$ratio < 0.6}] [near [expr {[dict get $fcamp_l2 gds5] / [dict get $fcamp_l1 gds5]}] $ratio 1e-9] \
        [expr {[dict get $fcamp_l2 avd] > 1.2 * [dict get $fcamp_l1 avd]}] \
        [expr {[dict get $raised avd] < 0.9 * [dict get $fcamp_l1 avd]}] \
        [near [dict get $fcamp_l2 r_down] [dict get $fcamp_l1 r_down] 1e-12]
} -result {1 1 1 1 1}

# fingers
test sky130-fingers-limit {25 um is one finger, 25.01 um two fingers of 12.51 um} -body {
    list [fcsize::fingers $fcamp_spec 25e-6 0] [fcsize::fingers $fcamp_spec 25.01e-6 0]
} -result {{2.5e-5 1} {2.502e-5 2}}

test sky130-fingers-paired {a matched pair takes an even count} -body {
    lindex [fcsize::fingers $fcamp_spec 60e-6 1] 1
} -result 4

# gain and power
test sky130-gain {Avd = (2 + k) / (2 + 2k) gm1 Rout, Rout = R up || R down} -body {
    set up [dict get $fcamp r_up]
    set down [dict get $fcamp r_down]
    set rout [expr {$up * $down / ($up + $down)}]
    set k [expr {$down / $up}]
    list [near [dict get $fcamp r_out] $rout 1e-12] \
        [near [dict get $fcamp avd] [expr {(2 + $k) / (2 + 2 * $k) * [dict get $fcamp gm1] * $rout}] 1e-12]
} -result {1 1}

set avd [dict get $fcamp avd]
test sky130-gain-past {gain_min just above Avd is refused} -body {
    string match "step 8: Avd*below gain_min*" [sky130_refusal [list gain_min [expr {$avd * 1.001}]]]
} -result 1

test sky130-gain-inside {gain_min just below Avd sizes} -body {
    sky130_refusal [list gain_min [expr {$avd * 0.999}]]
} -result none

set pdiss [dict get $fcamp pdiss]
test sky130-power {supply current: I3 + I10 + I11, the reference branches (50 uA together) and ibias} -body {
    fixed [expr {[dict get $fcamp idd] * 1e6}] 1
} -result [fixed [expr {160 + 2 * (1.23 * 160 - 80) + 50 + 10}] 1]

test sky130-power-past {pdiss_max just below Pdiss is refused} -body {
    string match "step 9: Pdiss*above pdiss_max*" [sky130_refusal [list pdiss_max [expr {$pdiss * 0.999}]]]
} -result 1

test sky130-power-inside {pdiss_max just above Pdiss sizes} -body {
    sky130_refusal [list pdiss_max [expr {$pdiss * 1.001}]]
} -result none

# R9: GB at ss and 125 C for the pair as sized and with half its W
test sky130-gb-ss-hot {half W gives 1/sqrt(2) of GB on the square law, and ss 125 C is slower than tt} -body {
    set full [dict get $fcamp gb_ss_hot]
    set tt_gb [expr {[dict get $fcamp gm1] / (2.0 * acos(-1.0) * 10e-12)}]
    list [near [expr {[dict get $fcamp gb_ss_hot_half] / $full}] [expr {sqrt(0.5)}] 1e-9] \
        [expr {$full < 0.85 * $tt_gb}]
} -result {1 1}

# every device of the drawn schematic is sized, and nothing else
test sky130-schematic-names {the sized devices are the schematic's devices} -body {
    set text [tcltest::viewFile [file join $root design fcamp fcamp.sch]]
    set drawn [lsort [regexp -all -inline {(?:M|MB|MPD)[0-9]+P?(?= )} \
        [join [regexp -all -inline {name=M[A-Z0-9]+ } $text]]]]
    expr {$drawn eq [lsort [dict keys [dict get $fcamp devices]]]}
} -result 1

# a sky130 set with keys missing, and the six textbook keys alone
test sky130-process-partial {a constants file with one table key removed is refused} -body {
    set text [tcltest::viewFile [file join $constants sky130_tt.tcl]]
    set text [regsub -line {^set lambda_p_vds_0.6 .*$} $text {}]
    catch {fcsize::parse_process $text partial} message
    set message
} -result {partial: missing key lambda_p_vds_0.6}

# the command line writes the schematic, and a failed run leaves it as it was
set drawn [file join $root design fcamp fcamp.sch]
set copy [file join $scratch fcamp.sch]

test sky130-cli-schematic {--schematic writes the sizes, and a second run changes nothing} -body {
    file copy -force $drawn $copy
    lassign [fcsize_cli size [file join $root specs fcamp.spec] --process sky130 \
        --constants $constants --schematic $copy] first
    set once [tcltest::viewFile $copy]
    lassign [fcsize_cli size [file join $root specs fcamp.spec] --process sky130 \
        --constants $constants --schematic $copy] second
    list $first $second [expr {$once eq [tcltest::viewFile $copy]}] \
        [regexp {name=M1 [^\n]*W=[0-9.]+ } $once]
} -result {0 0 1 1}

test sky130-cli-unchanged {a schematic that lacks one sized device is left byte-identical} -body {
    set text [tcltest::viewFile $drawn]
    set text [string map {name=MPD9 name=MPD19} $text]
    set channel [open $copy w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
    set before [file size $copy]
    lassign [fcsize_cli size [file join $root specs fcamp.spec] --process sky130 \
        --constants $constants --schematic $copy] status out err
    list $status [expr {[tcltest::viewFile $copy] eq $text}] [string trim $err]
} -result [list 1 1 "fcsize: [file join $scratch fcamp.sch]: MPD19 is in the schematic but is not sized"]

test sky130-cli-textbook {--schematic with the textbook constants is a usage error} -body {
    lindex [fcsize_cli size [file join $root specs fcamp.spec] --process textbook --schematic $copy] 0
} -result 2

test sky130-cli-gb {the report prints GB at ss 125 C for W and W/2} -body {
    lassign [fcsize_cli size [file join $root specs fcamp.spec] --process sky130 --constants $constants] status out
    list $status [regexp {GB at ss 125 C, as sized +[0-9.]+ MHz} $out] \
        [regexp {GB at ss 125 C, half W of M1 +[0-9.]+ MHz} $out]
} -result {0 1 1}

cleanupTests
