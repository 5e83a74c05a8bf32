namespace eval fcsize {
    # step, label, figure, unit and its scale
    variable rows {
        1 {I3 = SR CL}             i3              uA   1e-6
        2 {I4 = I5}                i4              uA   1e-6
        2 {I6 = I7 = I10 = I11}    i6              uA   1e-6
        3 {VSD(sat) of M4 to M7}   vsd_sat         V    1
        3 {S4 = S5}                s4_out          {}   1
        3 {S6 = S7}                s6              {}   1
        4 {VDS(sat) of M8 to M11}  vds_sat         V    1
        4 {S8 = S9 = S10 = S11}    s8              {}   1
        5 {gm1 = GB CL}            gm1_gb          uS   1e-6
        5 {S1 = S2}                s1              {}   1
        6 {Vov1}                   vov1            V    1
        6 {S3}                     s3              {}   1
        7 {S4 needed}              s4_cm           {}   1
        7 {S4 = S5 taken}          s4              {}   1
        7 {Vin(max) reached}       vin_max_reached V    1
        8 {gm1}                    gm1             uS   1e-6
        8 {gm6 = gm7}              gm6             uS   1e-6
        8 {gm8 = gm9}              gm8             uS   1e-6
        8 {RII}                    r_ii            Mohm 1e6
        8 {Rout}                   r_out           Mohm 1e6
        8 {k}                      k               {}   1
        8 {Avd}                    avd             V/V  1
        9 {Pdiss}                  pdiss           mW   1e-3
    }
    variable step_names {
        1 {slew rate}
        2 {cascode currents}
        3 {maximum output}
        4 {minimum output}
        5 {GB}
        6 {minimum input common mode}
        7 {maximum input common mode}
        8 {gain}
        9 {power}
    }

    # significant digits of each figure as Example 6.5-3 prints it
    variable example_digits {
        i3 3 i4 3 i6 2 vsd_sat 2 s4_out 2 s6 2 vds_sat 2 s8 4 gm1_gb 3 s1 3 vov1 3 s3 3
        s4_cm 3 s4 2 vin_max_reached 3 gm1 3 gm6 4 gm8 4 r_ii 4 r_out 4 k 5 avd 4 pdiss 3
        s2 3 s5 2 s7 2 s9 4 s10 4 s11 4 l 2
    }
    variable default_digits 4
}

# a value at a number of significant digits, in fixed point with thousands separated
proc fcsize::show {value digits} {
    set value [round_digits $value $digits]
    if {$value == 0} {
        return 0
    }
    set decimals [expr {max(0, $digits - 1 - int(floor(log10(abs($value)))))}]
    set text [format "%.*f" $decimals $value]
    regexp {^(-?)([0-9]+)(.*)$} $text -> sign whole rest
    while {[regexp {^([0-9]+)([0-9]{3})} $whole -> head tail]} {
        set whole $head,$tail[string range $whole [string length $head$tail] end]
    }
    return $sign$whole$rest
}

proc fcsize::digits {table name} {
    variable default_digits
    if {[dict exists $table $name]} {
        return [dict get $table $name]
    }
    return $default_digits
}

proc fcsize::report {result {digits {}}} {
    variable rows
    variable step_names
    set lines {}
    lappend lines [format "%-4s  %-26s  %-24s  %s" step relation figure value]
    set previous 0
    foreach {step label name unit scale} $rows {
        set value [show [expr {[dict get $result $name] / $scale}] [digits $digits $name]]
        set relation [expr {$step == $previous ? "" : [dict get $step_names $step]}]
        set column [expr {$step == $previous ? "" : $step}]
        lappend lines [string trimright [format "%-4s  %-26s  %-24s  %s %s" \
            $column $relation $label $value $unit]]
        set previous $step
    }
    lappend lines ""
    lappend lines [format "%-6s  %-4s  %10s  %10s  %8s  %8s" device type S "W (um)" "L (um)" "I (uA)"]
    dict for {device size} [dict get $result devices] {
        dict with size {
            lappend lines [format "%-6s  %-4s  %10s  %10s  %8s  %8s" $device $type \
                [show $s [digits $digits $ratio]] [show [expr {$w * 1e6}] [digits $digits $ratio]] \
                [show [expr {$l * 1e6}] [digits $digits l]] [show [expr {$i * 1e6}] 4]]
        }
    }
    return [join $lines \n]
}

namespace eval fcsize {
    variable sky130_rows {
        1 {I3 = SR CL, whole units}  i3              uA   1e-6
        2 {I4 = I5}                  i4              uA   1e-6
        2 {I6 = I7 = I10 = I11}      i6              uA   1e-6
        3 {VSD(sat) of M4 to M7}     vsd_sat         V    1
        3 {S4 = S5}                  s4_out          {}   1
        3 {S6 = S7}                  s6              {}   1
        4 {VDS(sat) of M8 to M11}    vds_sat         V    1
        4 {S8 = S9 = S10 = S11}      s8              {}   1
        5 {gm1 = GB CL}              gm1_gb          uS   1e-6
        5 {S1 = S2}                  s1              {}   1
        6 {Vov1, ss -40 C}           vov1            V    1
        6 {VT1 at its VSB, ss -40 C} vt1_cold        V    1
        6 {tail at vin_min, ss -40 C} v_tail_cold    V    1
        6 {S3}                       s3              {}   1
        7 {S4 needed}                s4_cm           {}   1
        7 {S4 = S5 taken}            s4              {}   1
        7 {Vin(max) reached}         vin_max_reached V    1
        8 {gm1 as sized}             gm1             uS   1e-6
        8 {R up, M5 to M7P}          r_up            Mohm 1e6
        8 {R down, M11 to M9P}       r_down          Mohm 1e6
        8 {Rout}                     r_out           Mohm 1e6
        8 {k}                        k               {}   1
        8 {Avd at out = vcm}         avd             V/V  1
        9 {supply current}           idd             mA   1e-3
        9 {Pdiss}                    pdiss           mW   1e-3
    }
    variable sky130_bias_rows {
        {VSD of M4 and M5}             vsd4           V    1
        {VDS of M10 and M11}           vds10          V    1
        {MB6 narrower than M4 by}      m_p            {}   1
        {MB11 narrower than M10 by}    m_n            {}   1
        {GB at ss 125 C, as sized}     gb_ss_hot      MHz  1e6
        {GB at ss 125 C, half W of M1} gb_ss_hot_half MHz  1e6
    }
}

proc fcsize::report_sky130 {result} {
    variable sky130_rows
    variable sky130_bias_rows
    variable step_names
    set lines {}
    lappend lines [format "%-4s  %-26s  %-26s  %s" step relation figure value]
    set previous 0
    foreach {step label name unit scale} $sky130_rows {
        set value [show [expr {[dict get $result $name] / $scale}] 4]
        set relation [expr {$step == $previous ? "" : [dict get $step_names $step]}]
        set column [expr {$step == $previous ? "" : $step}]
        lappend lines [string trimright [format "%-4s  %-26s  %-26s  %s %s" \
            $column $relation $label $value $unit]]
        set previous $step
    }
    lappend lines ""
    foreach {label name unit scale} $sky130_bias_rows {
        if {[dict exists $result $name]} {
            lappend lines [string trimright [format "%-34s  %s %s" $label \
                [show [expr {[dict get $result $name] / $scale}] 4] $unit]]
        }
    }
    lappend lines ""
    lappend lines [format "%-6s  %s" node "V at tt, out = vcm"]
    dict for {node value} [dict get $result nodes] {
        lappend lines [format "%-6s  %s" $node [format %.3f $value]]
    }
    lappend lines ""
    lappend lines [format "%-6s  %-4s  %10s  %8s  %4s  %8s" device type "W (um)" "L (um)" nf "I (uA)"]
    dict for {device size} [dict get $result devices] {
        dict with size {
            lappend lines [format "%-6s  %-4s  %10s  %8s  %4d  %8s" $device ${type}fet \
                [format %.2f [expr {$w * 1e6}]] [format %.2f [expr {$l * 1e6}]] $nf \
                [show [expr {$i * 1e6}] 4]]
        }
    }
    return [join $lines \n]
}
