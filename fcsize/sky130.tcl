namespace eval fcsize {
    variable vsb_points {0.5 1 1.5 2 2.5 3}
    variable vds_points {0.1 0.15 0.2 0.25 0.3 0.4 0.5 0.6 0.8 1 1.5 2 2.5 3 4}

    # channel lengths with an extracted gds/ID table, each with the infix of its keys
    variable lambda_lengths {1e-6 {} 2e-6 l2_}

    # specification keys of the SKY130 mode, with their units
    variable sky130_spec_keys {
        ibias           A
        tail_margin     V
        margin_source_p V
        margin_source_n V
        vg_protect_n    V
        vg_protect_p    V
        protect_drop    V
        l_stack_n       m
        l_stack_p       m
        l_switch        m
        w_switch        m
        finger_w_max    m
    }

    # corners whose constants the sizing reads besides tt
    variable sky130_corners {ss_cold ss_hot}

    # bias branches as multiples of ibias: the pb1 reference, the pb2 and nb2
    # replicas and the two protection gate stacks
    variable branch_units {pb1 2 pb2 1 nb2 1 nb3 0.5 pb3 0.5}

    # finger widths are snapped to this grid, in metres
    variable finger_grid 10e-9
}

proc fcsize::sky130_process_keys {} {
    variable process_keys
    variable vsb_points
    variable vds_points
    variable lambda_lengths
    set keys $process_keys
    foreach type {n p} {
        foreach vsb $vsb_points {
            lappend keys vt_${type}_sb_$vsb
        }
    }
    foreach {length infix} $lambda_lengths {
        foreach type {n p} {
            foreach vds $vds_points {
                lappend keys lambda_${type}_${infix}vds_$vds
            }
        }
    }
    return $keys
}

proc fcsize::is_sky130 {process} {
    dict exists $process vt_n_sb_0.5
}

# piecewise-linear reading of an extracted table
proc fcsize::lookup {points values at what} {
    set first [lindex $points 0]
    set last [lindex $points end]
    if {!($at >= $first - 1e-9 && $at <= $last + 1e-9)} {
        fail [format "%s: %.3g V is outside the extracted range %g V to %g V" $what $at $first $last]
    }
    set at [expr {min(max($at, $first), $last)}]
    for {set index 1} {$index < [llength $points]} {incr index} {
        set x1 [lindex $points $index]
        if {$at <= $x1 || $index == [llength $points] - 1} {
            set x0 [lindex $points [expr {$index - 1}]]
            set y0 [lindex $values [expr {$index - 1}]]
            set y1 [lindex $values $index]
            set slope [expr {($y1 - $y0) / ($x1 - $x0)}]
            return [list [expr {$y0 + $slope * ($at - $x0)}] $slope]
        }
    }
}

proc fcsize::vt_table {process type} {
    variable vsb_points
    set values [list [dict get $process vt_$type]]
    foreach vsb $vsb_points {
        lappend values [dict get $process vt_${type}_sb_$vsb]
    }
    return [list [concat 0 $vsb_points] $values]
}

# threshold magnitude at a source-to-bulk voltage
proc fcsize::vt_at {process type vsb what} {
    lassign [vt_table $process $type] points values
    lindex [lookup $points $values $vsb "$what: VSB"] 0
}

# body-effect factor eta = dVT/dVSB, so gmb = eta gm
proc fcsize::eta_at {process type vsb what} {
    lassign [vt_table $process $type] points values
    lindex [lookup $points $values $vsb "$what: VSB"] 1
}

# gds/ID at the device's own length and drain-source voltage
proc fcsize::lambda_at {process type length vds what} {
    variable vds_points
    variable lambda_lengths
    foreach {table infix} $lambda_lengths {
        if {abs($length - $table) <= 1e-6 * $table} {
            set values {}
            foreach vds_point $vds_points {
                lappend values [dict get $process lambda_${type}_${infix}vds_$vds_point]
            }
            return [lindex [lookup $vds_points $values $vds "$what: VDS"] 0]
        }
    }
    set tables [lmap {table infix} $lambda_lengths {format "%g um" [expr {$table * 1e6}]}]
    fail [format "%s: no gds/ID table at L = %.4g um, only at %s" $what [expr {$length * 1e6}] \
        [join $tables { and }]]
}

# gate-source voltage magnitude of a device whose source sits vsb from its bulk
# and whose gate is fixed, so that the source moves with VGS
proc fcsize::follower_vgs {process type vov gate_to_bulk what} {
    set vgs [expr {[dict get $process vt_$type] + $vov}]
    for {set pass 0} {$pass < 100} {incr pass} {
        set vsb [expr {$gate_to_bulk - $vgs}]
        set next [expr {[vt_at $process $type $vsb $what] + $vov}]
        if {abs($next - $vgs) < 1e-7} {
            return $next
        }
        set vgs $next
    }
    fail "$what: VGS does not converge"
}

proc fcsize::check_sky130_spec {spec} {
    variable sky130_spec_keys
    set absent {}
    dict for {key unit} $sky130_spec_keys {
        if {![dict exists $spec $key]} {
            lappend absent $key
        } elseif {[dict get $spec $key] <= 0} {
            fail "$key: must be above zero, read [format %g [dict get $spec $key]]"
        }
    }
    if {[llength $absent]} {
        fail "the sky130 constants need key [join $absent {, }] in the specification"
    }
}

# step 1 takes I3 as a whole number of ibias units, rounded up
proc fcsize::sky130_step1 {spec process corners carry result} {
    set ibias [dict get $spec ibias]
    set wanted [expr {[target $spec slew] * [dict get $spec cl]}]
    set units [expr {int(ceil($wanted / $ibias - 1e-6))}]
    dict set result tail_units $units
    dict set result i3 [expr {$units * $ibias}]
}

# step 6 at ss and -40 C, with VT1 at the source-to-bulk voltage that the step implies;
# tail_margin is kept between VDS of M3 and its VDS(sat)
proc fcsize::sky130_step6 {spec process corners carry result} {
    if {![dict exists $corners ss_cold]} {
        fail "step 6: the ss_cold constants are missing"
    }
    set cold [dict get $corners ss_cold]
    set i3 [dict get $result i3]
    set kp [dict get $cold kp_n]
    set vov1 [expr {sqrt($i3 / ($kp * [dict get $result s1]))}]
    set gate [expr {[target $spec vin_min] - [dict get $spec vss]}]
    set vgs1 [follower_vgs $cold n $vov1 $gate "step 6: M1"]
    set tail [headroom 6 "vin_min - vss - VGS1" [expr {$gate - $vgs1}]]
    set head [headroom 6 "VDS(sat) of M3 = vin_min - vss - VGS1 - tail_margin" \
        [expr {$tail - [dict get $spec tail_margin]}]]
    dict set result vov1 $vov1
    dict set result vt1_cold [expr {$vgs1 - $vov1}]
    dict set result v_tail_cold $tail
    dict set result s3 [expr {2.0 * $i3 / ($kp * $head ** 2)}]
}

# finger count and snapped width; matched pairs take an even count
proc fcsize::fingers {spec w paired} {
    variable finger_grid
    set nf [expr {max(1, int(ceil($w / [dict get $spec finger_w_max] - 1e-9)))}]
    if {$paired && $nf % 2} {
        incr nf
    }
    set finger [expr {max(1, round($w / $nf / $finger_grid)) * $finger_grid}]
    return [list [expr {$finger * $nf}] $nf]
}

proc fcsize::instance {type w l nf current} {
    dict create type $type w $w l $l nf $nf i $current
}

# a device from its size ratio and length
proc fcsize::sized {spec type s l current paired} {
    lassign [fingers $spec [expr {$s * $l}] $paired] w nf
    instance $type $w $l $nf $current
}

proc fcsize::ratio {device} {
    expr {[dict get $device w] / [dict get $device l]}
}

# overdrive of a device at its current, square law
proc fcsize::overdrive {process device} {
    set kp [dict get $process kp_[dict get $device type]]
    expr {sqrt(2.0 * [dict get $device i] / ($kp * [ratio $device]))}
}

# a copy of a device at another current and the same current density
proc fcsize::replica {spec device current {narrower 1.0}} {
    set w [expr {[dict get $device w] * $current / [dict get $device i] / $narrower}]
    lassign [fingers $spec $w 0] w nf
    instance [dict get $device type] $w [dict get $device l] $nf $current
}

# stacked replica: a diode copy of the cascode over a copy of the source
# narrowed by m, which holds VDS of the source at (vov_c^2 + m vov_s^2)^0.5 - vov_c
proc fcsize::narrowing {vds vov_source vov_cascode} {
    expr {(($vds + $vov_cascode) ** 2 - $vov_cascode ** 2) / $vov_source ** 2}
}

proc fcsize::replica_vds {m vov_source vov_cascode} {
    expr {sqrt($vov_cascode ** 2 + $m * $vov_source ** 2) - $vov_cascode}
}

# two equal diodes in series, the upper one with body effect, to a total voltage
proc fcsize::diode_stack {spec process type total current l what} {
    set vt [dict get $process vt_$type]
    set low 0.01
    set high [expr {$total / 2.0}]
    foreach end [list $low $high] {
        set vsb [expr {$vt + $end}]
        if {$vsb > 3.0} {
            fail [format "%s: %.3g V needs a diode of more than 3 V" $what $total]
        }
    }
    for {set pass 0} {$pass < 60} {incr pass} {
        set vov [expr {0.5 * ($low + $high)}]
        set sum [expr {2.0 * $vov + $vt + [vt_at $process $type [expr {$vt + $vov}] $what]}]
        if {$sum > $total} {
            set high $vov
        } else {
            set low $vov
        }
    }
    if {$vov < 0.02 || $high - $low > 1e-9 || abs($sum - $total) > 1e-3} {
        fail [format "%s: no pair of diodes reaches %.3g V" $what $total]
    }
    set s [expr {2.0 * $current / ([dict get $process kp_$type] * $vov ** 2)}]
    lassign [fingers $spec [expr {$s * $l}] 0] w nf
    list [instance $type $w $l $nf $current] $vov
}

# every size of the schematic from the steps' ratios
proc fcsize::sky130_devices {spec process result} {
    variable branch_units
    set devices [dict create]
    set i1 [expr {[dict get $result i3] / 2.0}]
    set i4 [dict get $result i4]
    set i6 [dict get $result i6]
    set ibias [dict get $spec ibias]

    # signal path
    foreach {pair type ratio length current} [list \
            {M1 M2} n s1 l_input $i1 \
            {M4 M5} p s4 l_source_p $i4 \
            {M6 M7} p s6 l_cascode_p $i6 \
            {M8 M9} n s8 l_cascode_n $i6 \
            {M10 M11} n s10 l_source_n $i6] {
        set device [sized $spec $type [dict get $result $ratio] [dict get $spec $length] $current 1]
        foreach name $pair {
            dict set devices $name $device
        }
    }

    # tail, whole units of the ibias diode
    set units [dict get $result tail_units]
    set l_tail [dict get $spec l_tail]
    set unit_w [expr {[dict get $result s3] * $l_tail / $units}]
    lassign [fingers $spec $unit_w 0] unit_w unit_nf
    if {$unit_nf != 1} {
        fail "step 6: a tail unit of [format %.3g [expr {$unit_w * 1e6}]] um is wider than finger_w_max"
    }
    dict set devices M3 [instance n [expr {$units * $unit_w}] $l_tail $units [dict get $result i3]]
    dict set devices MB1 [instance n $unit_w $l_tail 1 $ibias]
    dict set devices MB2 [instance n [expr {2 * $unit_w}] $l_tail 2 [expr {2 * $ibias}]]
    dict set devices MB5 [instance n $unit_w $l_tail 1 $ibias]

    # cascoded pmos reference, a copy of M4 under M6 at the pb1 current
    set i_pb1 [expr {[dict get $branch_units pb1] * $ibias}]
    dict set devices MB3 [replica $spec [dict get $devices M4] $i_pb1]
    dict set devices MB4 [replica $spec [dict get $devices M6] $i_pb1]

    # stacked replicas for pb2 and nb2
    set vov4 [overdrive $process [dict get $devices M4]]
    set vov6 [overdrive $process [dict get $devices M6]]
    set vov8 [overdrive $process [dict get $devices M8]]
    set vov10 [overdrive $process [dict get $devices M10]]
    set vsd4 [expr {[dict get $result vsd_sat] + [dict get $spec margin_source_p]}]
    set vds10 [expr {[dict get $result vds_sat] + [dict get $spec margin_source_n]}]
    set m_p [narrowing $vsd4 $vov4 $vov6]
    set m_n [narrowing $vds10 $vov10 $vov8]
    set i_pb2 [expr {[dict get $branch_units pb2] * $ibias}]
    set i_nb2 [expr {[dict get $branch_units nb2] * $ibias}]
    dict set devices MB6 [replica $spec [dict get $devices M4] $i_pb2 $m_p]
    dict set devices MB7 [replica $spec [dict get $devices M6] $i_pb2]
    dict set devices MB8 [replica $spec [dict get $devices M4] $i_nb2]
    dict set devices MB9 [replica $spec [dict get $devices M6] $i_nb2]
    dict set devices MB10 [replica $spec [dict get $devices M8] $i_nb2]
    dict set devices MB11 [replica $spec [dict get $devices M10] $i_nb2 $m_n]

    # protection gates, each from two diodes
    set i_nb3 [expr {[dict get $branch_units nb3] * $ibias}]
    set i_pb3 [expr {[dict get $branch_units pb3] * $ibias}]
    dict set devices MB12 [replica $spec [dict get $devices M4] $i_nb3]
    dict set devices MB13 [replica $spec [dict get $devices M6] $i_nb3]
    lassign [diode_stack $spec $process n [dict get $spec vg_protect_n] $i_nb3 \
        [dict get $spec l_stack_n] "nb3 stack"] stack
    dict set devices MB14 $stack
    dict set devices MB15 $stack
    set high_side [expr {[dict get $spec vdd] - [dict get $spec vg_protect_p]}]
    lassign [diode_stack $spec $process p $high_side $i_pb3 [dict get $spec l_stack_p] "pb3 stack"] stack
    dict set devices MB17 $stack
    dict set devices MB18 $stack

    # the pb3 sink is a unit of the ibias diode, lengthened to the pb3 current
    set l_sink [expr {$l_tail * $ibias / $i_pb3}]
    dict set devices MB16 [instance n $unit_w $l_sink 1 $i_pb3]

    # protection cascodes, in triode at their own end of the output range
    set drop [dict get $spec protect_drop]
    set high [target $spec vout_max]
    set low [target $spec vout_min]
    foreach {pair type step label gate_drive vsb length} [list \
            {M6P M7P} p 3 "VSG - VT of M7P at vout_max" [expr {$high - [dict get $spec vg_protect_p]}] \
                [expr {[dict get $spec vdd] - $high}] l_cascode_p \
            {M8P M9P} n 4 "VGS - VT of M9P at vout_min" [expr {[dict get $spec vg_protect_n] - $low}] \
                [expr {$low - [dict get $spec vss]}] l_cascode_n] {
        set vov [expr {$gate_drive - [vt_at $process $type $vsb [lindex $label end-2]]}]
        headroom $step $label $vov
        set s [expr {$i6 / ([dict get $process kp_$type] * $vov * $drop)}]
        set device [sized $spec $type $s [dict get $spec $length] $i6 1]
        foreach name $pair {
            dict set devices $name $device
        }
    }

    # power-down: series switch, clamps and the pd inverter, all at the switch size
    set l_switch [dict get $spec l_switch]
    set w_switch [dict get $spec w_switch]
    set w_inverter_p [expr {$w_switch * [dict get $process kp_n] / [dict get $process kp_p]}]
    lassign [fingers $spec $w_inverter_p 0] w_inverter_p nf
    dict set devices MPD1 [instance p $w_inverter_p $l_switch $nf 0]
    foreach {name type} {MPD2 n MPD3 n MPD4 n MPD5 n MPD6 n MPD7 p MPD8 p MPD9 p} {
        dict set devices $name [instance $type $w_switch $l_switch 1 0]
    }
    dict set devices MPD3 i $ibias

    set figures [dict create m_p $m_p m_n $m_n vsd4 $vsd4 vds10 $vds10]
    return [list $devices $figures]
}

# node voltages at tt with the output and the input common mode at vcm
proc fcsize::sky130_nodes {spec process devices figures vcm} {
    set vdd [dict get $spec vdd]
    set vss [dict get $spec vss]
    foreach name {M1 M4 M6 M8 M10 M7P M9P MB1} {
        set vov($name) [overdrive $process [dict get $devices $name]]
    }
    set vsd4 [replica_vds [dict get $figures m_p] $vov(M4) $vov(M6)]
    set vds10 [replica_vds [dict get $figures m_n] $vov(M10) $vov(M8)]

    set nodes [dict create]
    dict set nodes nb1 [expr {$vss + [dict get $process vt_n] + $vov(MB1)}]
    dict set nodes pb1 [expr {$vdd - [dict get $process vt_p] - $vov(M4)}]
    dict set nodes fr [expr {$vdd - $vsd4}]
    dict set nodes pb2 [expr {$vdd - $vsd4 - [vt_at $process p $vsd4 M6] - $vov(M6)}]
    dict set nodes sr [expr {$vss + $vds10}]
    dict set nodes nb2 [expr {$vss + $vds10 + [vt_at $process n $vds10 M8] + $vov(M8)}]
    dict set nodes mg [expr {$vss + [dict get $process vt_n] + $vov(M10)}]
    dict set nodes tail [expr {$vcm - [follower_vgs $process n $vov(M1) [expr {$vcm - $vss}] M1]}]
    dict set nodes nb3 [dict get $spec vg_protect_n]
    dict set nodes pb3 [dict get $spec vg_protect_p]
    set nb3 [dict get $spec vg_protect_n]
    dict set nodes mr [expr {$nb3 - [follower_vgs $process n $vov(M9P) [expr {$nb3 - $vss}] M9P]}]
    set pb3 [dict get $spec vg_protect_p]
    dict set nodes cr [expr {$pb3 + [follower_vgs $process p $vov(M7P) [expr {$vdd - $pb3}] M7P]}]
    return $nodes
}

# resistance looking into the drain of a cascode over a source resistance
proc fcsize::cascode {process device vds vsb below what} {
    set type [dict get $device type]
    set current [dict get $device i]
    set gm [expr {2.0 * $current / [overdrive $process $device]}]
    set gm [expr {$gm * (1.0 + [eta_at $process $type $vsb $what])}]
    set ro [expr {1.0 / ([lambda_at $process $type [dict get $device l] $vds $what] * $current)}]
    list [expr {$below + $ro + $gm * $ro * $below}] $gm $ro
}

# step 8 with both cascodes of each side and every gds at its own VDS
proc fcsize::sky130_step8 {spec process devices nodes vcm} {
    set vdd [dict get $spec vdd]
    set vss [dict get $spec vss]
    set out $vcm
    foreach name {fr cr mr sr tail} {
        set $name [dict get $nodes $name]
    }
    set result [dict create]

    # up: M5 and M2 at the folding node, then M7 and M7P
    set vsd5 [expr {$vdd - $fr}]
    set vds2 [expr {$fr - $tail}]
    set gds5 [expr {[lambda_at $process p [dict get $devices M5 l] $vsd5 M5] * [dict get $devices M5 i]}]
    set gds2 [expr {[lambda_at $process n [dict get $devices M2 l] $vds2 M2] * [dict get $devices M2 i]}]
    set r_fold [expr {1.0 / ($gds5 + $gds2)}]
    lassign [cascode $process [dict get $devices M7] [expr {$fr - $cr}] $vsd5 $r_fold M7] r7 gm7
    lassign [cascode $process [dict get $devices M7P] [expr {$cr - $out}] [expr {$vdd - $cr}] $r7 M7P] r_up

    # down: M11, then M9 and M9P
    set gds11 [expr {[lambda_at $process n [dict get $devices M11 l] [expr {$sr - $vss}] M11] \
        * [dict get $devices M11 i]}]
    lassign [cascode $process [dict get $devices M9] [expr {$mr - $sr}] [expr {$sr - $vss}] \
        [expr {1.0 / $gds11}] M9] r9
    lassign [cascode $process [dict get $devices M9P] [expr {$out - $mr}] [expr {$mr - $vss}] $r9 M9P] r_down

    set gm1 [expr {2.0 * [dict get $devices M1 i] / [overdrive $process [dict get $devices M1]]}]
    set r_out [expr {$r_up * $r_down / ($r_up + $r_down)}]
    set k [expr {$r_down / $r_up}]
    set avd [expr {(2.0 + $k) / (2.0 + 2.0 * $k) * $gm1 * $r_out}]
    foreach name {gm1 gds2 gds5 gds11 r_up r_down r_out k avd} {
        dict set result $name [set $name]
    }
    dict set result r_ii $r_down
    return $result
}

proc fcsize::sky130_supply {spec result} {
    variable branch_units
    set ibias [dict get $spec ibias]
    set branches 0.0
    dict for {branch units} $branch_units {
        set branches [expr {$branches + $units * $ibias}]
    }
    expr {[dict get $result i3] + [dict get $result i10] + [dict get $result i11] + $branches + $ibias}
}

# GB of the input pair as sized and with half its W, from another corner's constants
proc fcsize::gb_at {spec process devices} {
    variable pi
    set device [dict get $devices M1]
    set kp [dict get $process kp_n]
    set gb {}
    foreach share {1.0 0.5} {
        set gm [expr {sqrt(2.0 * $kp * [ratio $device] * $share * [dict get $device i])}]
        lappend gb [expr {$gm / (2.0 * $pi * [dict get $spec cl])}]
    }
    return $gb
}

proc fcsize::design_sky130 {spec process corners} {
    check_spec $spec
    check_sky130_spec $spec
    check_process $process
    dict for {corner constants} $corners {
        check_process $constants
    }
    set result [dict create]
    for {set step 1} {$step <= 7} {incr step} {
        if {$step in {1 6}} {
            set result [finite_step $step {sky130_step$step $spec $process $corners {} $result}]
        } else {
            set result [finite_step $step {step$step $spec $process {} $result}]
        }
    }

    # sizes, then the operating point that steps 8 and 9 read
    set vcm [expr {0.5 * ([target $spec vin_min] + [target $spec vin_max])}]
    lassign [finite_step 8 {sky130_devices $spec $process $result}] devices figures
    set nodes [finite_step 8 {sky130_nodes $spec $process $devices $figures $vcm}]
    set gain [finite_step 8 {sky130_step8 $spec $process $devices $nodes $vcm}]
    set result [dict merge $result $gain $figures]
    dict set result vcm $vcm
    set limit [dict get $spec gain_min]
    if {[dict get $result avd] < $limit} {
        fail [format "step 8: Avd of %.5g V/V is below gain_min (%g V/V)" [dict get $result avd] $limit]
    }

    set idd [sky130_supply $spec $result]
    set pdiss [expr {([dict get $spec vdd] - [dict get $spec vss]) * $idd}]
    dict set result idd $idd
    dict set result pdiss $pdiss
    if {$pdiss > [dict get $spec pdiss_max]} {
        fail [format "step 9: Pdiss of %.5g W is above pdiss_max (%g W)" $pdiss [dict get $spec pdiss_max]]
    }

    dict set result gm1_sized [dict get $gain gm1]
    if {[dict exists $corners ss_hot]} {
        lassign [gb_at $spec [dict get $corners ss_hot] $devices] gb_full gb_half
        dict set result gb_ss_hot $gb_full
        dict set result gb_ss_hot_half $gb_half
    }
    dict for {name value} $result {
        if {![finite $value]} {
            fail "$name is not finite ($value)"
        }
    }
    dict set result nodes $nodes
    dict set result devices $devices
    return $result
}

# a step whose arithmetic errors and non-finite results are reported as the step's
proc fcsize::finite_step {step script} {
    if {[catch {uplevel 1 $script} stepped options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "ARITH"} {
            fail "step $step: a result is not finite ([lindex $code end])"
        }
        return -options $options $stepped
    }
    return $stepped
}

# the figures that fcsize verify sets beside a simulation
proc fcsize::hand_figures {spec process {corners {}}} {
    variable pi
    set result [design_sky130 $spec $process $corners]
    set gm1 [dict get $result gm1]
    set figures [dict create \
        gm1 $gm1 \
        gb [expr {$gm1 / (2.0 * $pi * [dict get $spec cl])}] \
        slew [expr {[dict get $result i3] / [dict get $spec cl]}] \
        gain [dict get $result avd] \
        idd [dict get $result idd] \
        nodes [dict get $result nodes]]
    dict set figures conditions [dict create \
        vdd [dict get $spec vdd] \
        cl [dict get $spec cl] \
        ibias [dict get $spec ibias] \
        vcm [dict get $result vcm] \
        step_low [target $spec vin_min] \
        step_high [target $spec vin_max] \
        nodes [dict keys [dict get $result nodes]] \
        devices {M1}]
    return $figures
}

# instance name -> {W L nf} in microns, for the schematic writer
proc fcsize::schematic_sizes {devices} {
    set sizes [dict create]
    dict for {name device} $devices {
        set values {}
        foreach key {w l} {
            lappend values [format %.6g [expr {[dict get $device $key] * 1e6}]]
        }
        lappend values [dict get $device nf]
        dict set sizes $name $values
    }
    return $sizes
}
