source [file join [file dirname [info script]] bench_lib.tcl]

# model settings that a test does not name; currents in A, times in s
set shifter {
    rise_delay 0.1n fall_delay 0.1n high_drop 0 low_level 0 held_drop 0 release 1.2
    idd_low 10n idd_high 10n iddl_low 1n iddl_high 1n idd_off 10n
}
set sequencer {
    release 1.35 held_drop 0 low_level 0 power_on 0 fast_dip 0 slow_dip 0
    level_dip1 0 level_from1 0.2 level_to1 0.3 level_dip2 0 level_from2 0.7 level_to2 0.8
    loss_dip1 0 loss_start1 3u loss_end1 3.5u loss_dip2 0 loss_start2 4.5u loss_end2 5u
    hold_dip 0 hold_from 3u hold_to 4u
}

# a bench at tt with vdd 5.0 V and vddl 1.8 V, with stand-ins for the kit's devices of the copy of
# fcamp's pd inverter
proc lshv_run {name bench model defaults settings} {
    bench_run $name $bench $model -include lshv_load.spice -may_fail [lshv_may_fail $bench] \
        -param [dict merge {vddl 1.8 cload 1e-13} $defaults $settings]
}

# the measures that signoff/lshv.toml and study/lshv.toml let fail, by bench
proc lshv_may_fail {bench} {
    switch -- $bench {
        shift {return {pd_rise pd_fall}}
        release {return {released}}
        default {return {}}
    }
}

# a figure as the run printed it, even where an error failed the run
proc printed {run figure} {
    if {[dict exists $run figures $figure]} {
        return [dict get $run figures $figure]
    }
    return none
}

proc lshv_deck_rules {bench} {
    set body [bench_body $bench]
    set broken {}
    if {![regexp -line {^x\S+ vdd 0 vddl (pd_lv|vddl) pd lshv$} $body]} {
        lappend broken "no lshv instance on vdd 0 vddl pd_lv pd"
    }
    if {[regexp -nocase -line {^\s*\.subckt\s} $body]} {
        lappend broken "a copy of a cell left in"
    }
    if {![regexp -line {^Vdd vdd 0 (\{vdd\}|pwl\(0 0 \S+ \{vdd\}\))$} $body]} {
        lappend broken "vdd not fed from {vdd}"
    }
    if {![regexp -line {^Cload pd 0 \{cload\}} $body]} {
        lappend broken "no {cload} on pd"
    }
    if {![regexp -line {^XMPD1 pd_b pd vdd_inv vdd_inv sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2.32 nf=1 } $body]
            || ![regexp -line {^XMPD2 pd_b pd 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 } $body]} {
        lappend broken "no copy of fcamp's pd inverter on pd"
    }
    if {![regexp -line {^Vdd_inv vdd_inv 0 (\{vdd\}|pwl\(0 0 \S+ \{vdd\}\))$} $body]} {
        lappend broken "the inverter not on its own source at {vdd}"
    }
    if {[regexp -nocase -line {^\s*\.(lib|include|temp)\s} $body]} {
        lappend broken "own models or temperature"
    }
    if {[regexp -nocase -line {^\s*\.param\s.*\m(vdd|vddl|cload)\s*=} $body]} {
        lappend broken "own corner parameters"
    }
    if {![regexp -line {^\.option num_threads=1$} $body]} {
        lappend broken "no num_threads=1"
    }
    if {$broken eq {}} {
        return ok
    }
    return $broken
}
