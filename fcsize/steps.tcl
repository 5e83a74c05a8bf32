namespace eval fcsize {
    variable headroom_min 0.05
    variable pi [expr {acos(-1.0)}]

    # Example 6.5-3 carries these intermediates at the digits it prints
    variable example_carry {s1 3 gm1 3 r_out 4}
}

proc fcsize::round_digits {value digits} {
    if {$value == 0} {
        return 0.0
    }
    set exponent [expr {int(floor(log10(abs($value))))}]
    set scale [expr {10.0 ** ($digits - 1 - $exponent)}]
    return [expr {round($value * $scale) / $scale}]
}

# a value as the next step uses it
proc fcsize::carry {carry name value} {
    if {[dict exists $carry $name]} {
        return [round_digits $value [dict get $carry $name]]
    }
    return $value
}

# a headroom is tested before it is squared
proc fcsize::headroom {step what value} {
    variable headroom_min
    if {!($value > $headroom_min)} {
        fail [format "step %d: %s is %.4g V, not above %g V" $step $what $value $headroom_min]
    }
    return $value
}

proc fcsize::step1 {spec process carry result} {
    dict set result i3 [expr {[target $spec slew] * [dict get $spec cl]}]
}

proc fcsize::step2 {spec process carry result} {
    set ratio [dict get $spec current_ratio]
    if {$ratio < 1.2 || $ratio > 1.5} {
        fail "step 2: current_ratio $ratio is outside 1.2 to 1.5"
    }
    set i3 [dict get $result i3]
    set i4 [expr {$ratio * $i3}]
    dict set result i4 $i4
    dict set result i5 $i4
    dict set result i6 [expr {$i4 - $i3 / 2.0}]
    dict set result i10 [expr {$i4 - $i3 / 2.0}]
    dict set result i11 [expr {$i4 - $i3 / 2.0}]
}

# M6 and M7 are sized for the whole of I4, the worst case while slewing
proc fcsize::step3 {spec process carry result} {
    set vsd [headroom 3 "VSD(sat) = 0.5 (vdd - vout_max)" \
        [expr {0.5 * ([dict get $spec vdd] - [target $spec vout_max])}]]
    set s [expr {2.0 * [dict get $result i4] / ([dict get $process kp_p] * $vsd ** 2)}]
    dict set result vsd_sat $vsd
    foreach device {s4_out s4 s5 s6 s7} {
        dict set result $device $s
    }
    return $result
}

proc fcsize::step4 {spec process carry result} {
    set vds [headroom 4 "VDS(sat) = 0.5 (vout_min - vss)" \
        [expr {0.5 * ([target $spec vout_min] - [dict get $spec vss])}]]
    set s [expr {2.0 * [dict get $result i4] / ([dict get $process kp_n] * $vds ** 2)}]
    dict set result vds_sat $vds
    foreach device {s8 s9 s10 s11} {
        dict set result $device $s
    }
    return $result
}

proc fcsize::step5 {spec process carry result} {
    variable pi
    set gm1 [expr {2.0 * $pi * [target $spec gb] * [dict get $spec cl]}]
    set s1 [carry $carry s1 [expr {$gm1 ** 2 / ([dict get $process kp_n] * [dict get $result i3])}]]
    dict set result gm1_gb $gm1
    dict set result s1 $s1
    dict set result s2 $s1
}

proc fcsize::step6 {spec process carry result} {
    set i3 [dict get $result i3]
    set kp [dict get $process kp_n]
    set vov1 [expr {sqrt($i3 / ($kp * [dict get $result s1]))}]
    set head [headroom 6 "vin_min - vss - Vov1 - VT1" \
        [expr {[target $spec vin_min] - [dict get $spec vss] - $vov1 - [dict get $process vt_n]}]]
    dict set result vov1 $vov1
    dict set result s3 [expr {2.0 * $i3 / ($kp * $head ** 2)}]
}

# S4 and S5 take the greater of steps 3 and 7
proc fcsize::step7 {spec process carry result} {
    set vdd [dict get $spec vdd]
    set vt1 [dict get $process vt_n]
    set kp [dict get $process kp_p]
    set i4 [dict get $result i4]
    set head [headroom 7 "vdd - vin_max + VT1" [expr {$vdd - [target $spec vin_max] + $vt1}]]
    set needed [expr {2.0 * $i4 / ($kp * $head ** 2)}]
    set s4 [expr {max([dict get $result s4_out], $needed)}]
    dict set result s4_cm $needed
    dict set result s4 $s4
    dict set result s5 $s4
    dict set result vin_max_reached [expr {$vdd + $vt1 - sqrt(2.0 * $i4 / ($kp * $s4))}]
}

proc fcsize::step8 {spec process carry result} {
    set kpn [dict get $process kp_n]
    set kpp [dict get $process kp_p]
    set lambdan [dict get $process lambda_n]
    set lambdap [dict get $process lambda_p]
    set i3 [dict get $result i3]
    set i4 [dict get $result i4]
    set i6 [dict get $result i6]

    set gm1 [carry $carry gm1 [expr {sqrt($kpn * [dict get $result s1] * $i3)}]]
    set gds1 [expr {$lambdan * $i3 / 2.0}]
    set gm4 [expr {sqrt(2.0 * $i4 * $kpp * [dict get $result s4])}]
    set gds4 [expr {$lambdap * $i4}]
    set gm6 [expr {sqrt(2.0 * $i6 * $kpp * [dict get $result s6])}]
    set gds6 [expr {$lambdap * $i6}]
    set gm8 [expr {sqrt(2.0 * $i6 * $kpn * [dict get $result s8])}]
    set gds8 [expr {$lambdan * $i6}]
    set gds10 [expr {$lambdan * $i6}]

    # resistance looking down into M9 and up into M7
    set r_ii [expr {$gm8 / ($gds8 * $gds10)}]
    set r_up [expr {$gm6 / ($gds6 * ($gds1 + $gds4))}]
    set r_out [carry $carry r_out [expr {$r_ii * $r_up / ($r_ii + $r_up)}]]
    set k [expr {$r_ii * ($gds1 + $gds4) * $gds6 / $gm6}]
    set avd [expr {(2.0 + $k) / (2.0 + 2.0 * $k) * $gm1 * $r_out}]

    foreach name {gm1 gds1 gm4 gds4 gm6 gds6 gm8 gds8 gds10 r_ii r_up r_out k avd} {
        dict set result $name [set $name]
    }
    set limit [dict get $spec gain_min]
    if {[finite $avd] && $avd < $limit} {
        fail [format "step 8: Avd of %.5g V/V is below gain_min (%g V/V)" $avd $limit]
    }
    return $result
}

proc fcsize::step9 {spec process carry result} {
    set supply [expr {[dict get $spec vdd] - [dict get $spec vss]}]
    set current [expr {[dict get $result i3] + [dict get $result i10] + [dict get $result i11]}]
    set pdiss [expr {$supply * $current}]
    dict set result pdiss $pdiss
    set limit [dict get $spec pdiss_max]
    if {[finite $pdiss] && $pdiss > $limit} {
        fail [format "step 9: Pdiss of %.5g W is above pdiss_max (%g W)" $pdiss $limit]
    }
    return $result
}

# device, type, size ratio, length key and drain current
namespace eval fcsize {
    variable devices {
        M1  nfet s1  l_input     i1
        M2  nfet s2  l_input     i1
        M3  nfet s3  l_tail      i3
        M4  pfet s4  l_source_p  i4
        M5  pfet s5  l_source_p  i5
        M6  pfet s6  l_cascode_p i6
        M7  pfet s7  l_cascode_p i6
        M8  nfet s8  l_cascode_n i6
        M9  nfet s9  l_cascode_n i6
        M10 nfet s10 l_source_n  i10
        M11 nfet s11 l_source_n  i11
    }
}

proc fcsize::device_sizes {spec result} {
    variable devices
    dict set result i1 [expr {[dict get $result i3] / 2.0}]
    set sizes [dict create]
    foreach {device type ratio length current} $devices {
        set s [dict get $result $ratio]
        set l [dict get $spec $length]
        dict set sizes $device [dict create type $type ratio $ratio s $s w [expr {$s * $l}] l $l \
            i [dict get $result $current]]
    }
    return $sizes
}

# the nine steps; carry names the intermediates rounded before later steps use them
proc fcsize::design {spec process {carry {}}} {
    check_spec $spec
    check_process $process
    set result [dict create]
    for {set step 1} {$step <= 9} {incr step} {
        if {[catch {step$step $spec $process $carry $result} stepped options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] eq "ARITH"} {
                fail "step $step: a result is not finite ([lindex $code end])"
            }
            return -options $options $stepped
        }
        set result $stepped
        dict for {name value} $result {
            if {![finite $value]} {
                fail "step $step: $name is not finite ($value)"
            }
        }
    }
    dict set result devices [device_sizes $spec $result]
    return $result
}
