#!/usr/bin/env tclsh
# usage: tclsh models/params.tcl RUN LABEL SIZING > models/fcamp_params.spice
# RUN is a signoff run folder of signoff/fcamp.toml, LABEL names it (commit and command) for the
# first line, SIZING is fcsize's report of the same design (build/sizing/fcamp.txt)
#
# How each parameter of models/fcamp.va follows from the figures at tt:
#   fp2       second pole of a two-pole model with the run's GB and phase margin, dominant pole far
#             below GB: PM = 90 - atan(GB / fp2), so fp2 = GB tan(PM)
#   gm        the single-pole part must reach |A| = 1 at GB with the second pole, so gm / (2 pi cload)
#             = GB sqrt(1 + (GB / fp2)^2) = GB / sin(PM), with cload the run's load
#   mid_db    ac gain_db at an output of vdd / 2, raised by the fall of the dominant pole at 1 Hz
#   lo*/hi*   the swing bench's gain at 1.5, 1.0 and 0.5 V above vss (gain_1v5_db, gain_1v0_db from
#             its log, gain_swing_low) and as far below vdd (gain_vdd_1v5_db, gain_vdd_1v0_db,
#             gain_swing_high), each raised at 1 Hz as mid_db is
#   *_end_v   vout_min and vdd - vout_max (swing_low, swing_high), where the gain is the bench's 40 dB
#   isrc/isnk cload times the slew S that gives the measured 20% to 80% rate on the slew bench's step
#             with a tanh-limited single pole: the time from 80% to 20% of the step left over is
#             ln(sinh(0.8 d w / S) / sinh(0.2 d w / S)) / w, w = gm / cload, solved for S
#   tdelay    wakeup less the time that the same model takes to slew and settle to within 1% of vcm
#             from 0 V and from vdd (the wake bench's presets), the slower of the two
#   gm_slope  relative GB per volt of input common mode, linear about vcm, from gbw_cm_ends at
#             vcm_lo and vcm_hi at each temperature of tt, averaged over the temperatures
#   vcm_lo/hi the common modes of gbw_cm_ends
#   iq        supply_current less the bias current, which the bias pin carries to vss
#   ipd       pd_current
#   vbias     nb1 from fcsize's node table, the gate of the bias diode behind the pin
#   vos       mean of the offset over the mismatch samples at tt, the systematic offset
# The model's own choices, not figures: gm and the slew currents fade as exp(-(d / vcm_fade)^2)
# beyond the common-mode range by d, each output source loses its current over a sixth of its
# swing end's distance to the rail, and the gain extrapolated past a swing end stops at -20 dB.

source [file join [file dirname [info script]] lib.tcl]

set pi [expr {acos(-1)}]
set bench_floor_db 40.0
set bench_levels {1.5 1.0 0.5}
set vcm_fade 0.25
set head_share 6.0
set floor_db -20.0

proc fail {message} {
    puts stderr "params: $message"
    exit 1
}

# time for a tanh-limited single pole (w rad/s, slew S V/s) to go from e0 to e1 left of its step
proc travel {w slew e0 e1} {
    return [expr {log(sinh($w * $e0 / $slew) / sinh($w * $e1 / $slew)) / $w}]
}

# gain at DC from the gain at 1 Hz, whose dominant pole lies at gbw1 over the gain
proc dc_gain {db gbw1} {
    set pole [expr {$gbw1 / 10 ** ($db / 20.0)}]
    return [expr {$db + 10 * log10(1 + (1 / $pole) ** 2)}]
}

# the slew S whose 20% to 80% rate over a step d is rate; the rate rises with S
proc slew_for {w d rate} {
    set fastest [expr {0.6 * $d / [travel $w 1e30 [expr {0.8 * $d}] [expr {0.2 * $d}]]}]
    if {$rate <= 0 || $rate >= $fastest} {
        error "a slew rate of [format %.4g [expr {$rate / 1e6}]] V/us is out of reach at this GB"
    }
    set low $rate
    set high [expr {$rate * 1e3}]
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        set measured [expr {0.6 * $d / [travel $w $middle [expr {0.8 * $d}] [expr {0.2 * $d}]]}]
        if {$measured < $rate} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

proc main {argv} {
    global pi bench_floor_db bench_levels vcm_fade head_share floor_db
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh models/params.tcl RUN LABEL SIZING"
        exit 2
    }
    lassign $argv run label sizing
    set path [file join $run spec values.csv]
    set values [model::values $path]
    interp alias {} at {} model::row $values $path

    # the tt place as signoff ran it
    foreach name {vdd cload ibias vcm} {
        set $name [model::param $run ac tt $name]
    }
    if {abs($vcm - $vdd / 2) > 1e-9} {
        error "vcm of $vcm V is not vdd / 2, where the model's gain curve has its middle"
    }

    # small signal
    set gbw [expr {[at gbw tt] * 1e6}]
    set pm [expr {[at pm tt] * $pi / 180}]
    set fp2 [expr {$gbw * tan($pm)}]
    set gbw1 [expr {$gbw / sin($pm)}]
    set gm [expr {2 * $pi * $gbw1 * $cload}]
    set w [expr {2 * $pi * $gbw1}]
    set mid_db [dc_gain [at gain tt] $gbw1]

    # gain along the output, from the swing bench
    set swing [model::figures [file join $run spec swing tt run.log]]
    foreach name {gain_1v5_db gain_1v0_db gain_vdd_1v5_db gain_vdd_1v0_db} {
        if {![dict exists $swing $name]} {
            error "[file join $run spec swing tt run.log] prints no $name"
        }
    }
    set lo_db [list [dict get $swing gain_1v5_db] [dict get $swing gain_1v0_db] [at gain_swing_low tt]]
    set hi_db [list [dict get $swing gain_vdd_1v5_db] [dict get $swing gain_vdd_1v0_db] [at gain_swing_high tt]]
    set lo_db [lmap db $lo_db {dc_gain $db $gbw1}]
    set hi_db [lmap db $hi_db {dc_gain $db $gbw1}]
    set lo_end [at swing_low tt]
    set hi_end [expr {$vdd - [at swing_high tt]}]
    if {$lo_end >= [lindex $bench_levels end] || $hi_end >= [lindex $bench_levels end]} {
        error "a swing end lies inside the bench's outer level of [lindex $bench_levels end] V"
    }

    # slew on the slew bench's step
    set deck [model::readfile [file join $run spec slew tt run.sp]]
    if {![regexp -line {^Vinp inp 0 pulse\((\S+) (\S+) } $deck -> low high]} {
        error "[file join $run spec slew tt run.sp] has no pulse on Vinp"
    }
    set step [expr {$high - $low}]
    set rise [slew_for $w $step [expr {[at slew_rise tt] * 1e6}]]
    set fall [slew_for $w $step [expr {[at slew_fall tt] * 1e6}]]

    # wake-up delay before the slowest of the two presets
    set band [expr {0.01 * $vcm}]
    set moving [expr {max([travel $w $rise $vcm $band], [travel $w $fall [expr {$vdd - $vcm}] $band])}]
    set tdelay [expr {[at wakeup tt] * 1e-6 - $moving}]
    if {$tdelay <= 0} {
        error "wakeup of [at wakeup tt] us is shorter than the slewing alone"
    }

    # common mode
    set ends [dict create]
    dict for {key value} $values {
        lassign $key row where
        if {$row eq "gbw_cm_ends" && [regexp {^tt temp=(\S+) vcm=(\S+)$} $where -> temp common]} {
            dict set ends $temp $common $value
        }
    }
    if {![dict size $ends]} {
        error "$path has no gbw_cm_ends at tt"
    }
    set slopes {}
    set commons {}
    dict for {temp pair} $ends {
        if {[dict size $pair] != 2} {
            error "gbw_cm_ends at tt temp=$temp has [dict size $pair] common modes in place of 2"
        }
        lassign [lsort -real [dict keys $pair]] vcm_lo vcm_hi
        lappend commons [list $vcm_lo $vcm_hi]
        set ratio [expr {[dict get $pair $vcm_lo] / [dict get $pair $vcm_hi]}]
        lappend slopes [expr {(1 - $ratio) / ($ratio * ($vcm_hi - $vcm) - ($vcm_lo - $vcm))}]
    }
    if {[llength [lsort -unique $commons]] != 1} {
        error "gbw_cm_ends has other common modes at other temperatures"
    }
    if {!($vcm_lo < $vcm && $vcm < $vcm_hi)} {
        error "vcm of $vcm V lies outside $vcm_lo V to $vcm_hi V"
    }
    set gm_slope [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}]

    # supply, bias and offset
    set iq [expr {[at supply_current tt] * 1e-3 - $ibias}]
    set ipd [expr {[at pd_current tt] * 1e-6}]
    if {![regexp -line {^nb1\s+(\S+)\s*$} [model::readfile $sizing] -> vbias] || ![string is double -strict $vbias]} {
        error "$sizing gives no nb1"
    }
    set offsets {}
    foreach folder [glob -nocomplain -directory [file join $run spec offset] tt_sample_*] {
        lappend offsets [model::figure $run offset [file tail $folder] vos_mv]
    }
    if {[llength $offsets] < 2} {
        error "[file join $run spec offset] has [llength $offsets] samples at tt"
    }
    set vos [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets] * 1e-3}]

    set params [list \
        mid_db $mid_db \
        lo1_v [lindex $bench_levels 0] lo1_db [lindex $lo_db 0] \
        lo2_v [lindex $bench_levels 1] lo2_db [lindex $lo_db 1] \
        lo3_v [lindex $bench_levels 2] lo3_db [lindex $lo_db 2] \
        lo_end_v $lo_end \
        hi1_v [lindex $bench_levels 0] hi1_db [lindex $hi_db 0] \
        hi2_v [lindex $bench_levels 1] hi2_db [lindex $hi_db 1] \
        hi3_v [lindex $bench_levels 2] hi3_db [lindex $hi_db 2] \
        hi_end_v $hi_end end_db $bench_floor_db floor_db $floor_db \
        gm $gm fp2 $fp2 isrc [expr {$rise * $cload}] isnk [expr {$fall * $cload}] \
        lo_head [expr {$lo_end / $head_share}] hi_head [expr {$hi_end / $head_share}] \
        vcm_lo $vcm_lo vcm_hi $vcm_hi vcm_nom $vcm gm_slope $gm_slope vcm_fade $vcm_fade \
        iq $iq ipd $ipd ibias_nom $ibias vbias $vbias tdelay $tdelay]

    set lines [list "* generated by models/params.tcl from the sign-off run of $label, figures at tt" \
        "* the bias pin's voltage is nb1 of fcsize's report ([file tail $sizing])" \
        ".subckt fcamp vdd vss inp inn out ibias pd vos=[format %.6g $vos]" \
        ".model fcamp_va fcamp_va"]
    foreach {name value} $params {
        lappend lines "+ $name=[format %.10g $value]"
    }
    lappend lines "N1 vdd vss inp inn out ibias pd fcamp_va vos={vos}" ".ends fcamp"
    puts [join $lines \n]
}

if {[catch {main $argv} message]} {
    fail $message
}
