package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] lshv_lib.tcl]

foreach bench {shift static nolv seq release} {
    test lshv-deck-$bench "$bench deck leaves models, corner and lshv to signoff" -body {
        lshv_deck_rules $bench
    } -result ok
}

test lshv-deck-sequences {seq and release start every transient from 0 V with uic} -body {
    set broken {}
    foreach bench {seq release} {
        set runs [regexp -all -inline -line {^tran .*$} [bench_body $bench]]
        if {$runs eq {}} {
            lappend broken "$bench: no transient"
        }
        foreach run $runs {
            if {![string match "* uic" $run]} {
                lappend broken "$bench: $run"
            }
        }
    }
    set broken
} -result {}

# at sf, -40 C and 4.5 V, 1 ns steps read 0.19 V of the 0.29 V lag of pd just above 1.5 V
test lshv-deck-fast-ramp-step {seq runs its 1 us vdd ramp to its end at 0.2 ns steps at most} -body {
    set body [bench_body seq]
    if {![regexp -line {^alterparam vdd_rise = 1u\nreset\ntran (\S+) (\S+) \S+ (\S+) uic$} $body -> step stop largest]} {
        return "no transient of the 1 us ramp"
    }
    set broken {}
    if {![regexp -line "^meas tran fast_hold max gap from=$stop " $body]} {
        lappend broken "the 10 ns run not read from $stop"
    }
    foreach {value least most} [list $step 0 0.2 $largest 0 0.2 $stop 1000 inf] {
        if {![regexp {^([0-9.]+)(p|n|u)$} $value -> number scale]} {
            lappend broken $value
            continue
        }
        set ns [expr {$number * [dict get {p 1e-3 n 1 u 1e3} $scale]}]
        if {$ns < $least || $ns > $most} {
            lappend broken $value
        }
    }
    set broken
} -result {}

test lshv-deck-supplies {shift and static hold vddl at {vddl}, nolv ramps it from 0 V with pd_lv on it} -body {
    list [regexp -line {^Vddl vddl 0 \{vddl\}$} [bench_body shift]] \
        [regexp -line {^Vddl vddl 0 \{vddl\}$} [bench_body static]] \
        [regexp -line {^Vddl vddl 0 dc 0 pwl\(0 0 10u 1.62\)$} [bench_body nolv]] \
        [regexp -line {^x\S+ vdd 0 vddl vddl pd lshv$} [bench_body nolv]]
} -result {1 1 1 1}

# shift: pd crosses half of vdd exactly the model's delay after pd_lv crosses half of vddl

test lshv-shift-rise-faster {2 ns rising and 5 ns falling} -body {
    set run [lshv_run lshv-shift-rise-faster shift lshv.spice $shifter {rise_delay 2n fall_delay 5n}]
    list [near [reading $run tpd_rise_ns] 2.0 0.005] [near [reading $run tpd_fall_ns] 5.0 0.005]
} -result {ok ok}

test lshv-shift-fall-faster {5 ns rising and 2 ns falling} -body {
    set run [lshv_run lshv-shift-fall-faster shift lshv.spice $shifter {rise_delay 5n fall_delay 2n}]
    list [near [reading $run tpd_rise_ns] 5.0 0.005] [near [reading $run tpd_fall_ns] 2.0 0.005]
} -result {ok ok}

# the windows run from pd_lv rising at 10.05 ns to pd_lv falling at 60.05 ns, and from there to 110 ns
test lshv-shift-never {an output that never switches gives each window as its delay, past the limit} -body {
    set run [bench_run lshv-shift-never shift lshv_never.spice -include lshv_load.spice -may_fail {pd_rise pd_fall} \
        -param {vddl 1.8 cload 1e-13}]
    list [near [reading $run tpd_rise_ns] 50.0 0.01] [near [reading $run tpd_fall_ns] 49.95 0.01] \
        [near [reading $run vol_v] 0 0.001]
} -result {ok ok ok}

test lshv-shift-no-fall {an output that rises and never falls gives its rising delay and the falling window} -body {
    set run [bench_run lshv-shift-no-fall shift lshv_stuck.spice -include lshv_load.spice -may_fail {pd_rise pd_fall} \
        -param {vddl 1.8 cload 1e-13 rise_delay 2n}]
    list [near [reading $run tpd_rise_ns] 2.0 0.005] [near [reading $run tpd_fall_ns] 49.95 0.01] \
        [near [reading $run vol_v] 5.0 0.001]
} -result {ok ok ok}

test lshv-shift-late-rise {a rise after pd_lv has fallen is no rise within the window} -body {
    set run [lshv_run lshv-shift-late-rise shift lshv.spice $shifter {rise_delay 55n fall_delay 60n}]
    near [reading $run tpd_rise_ns] 50.0 0.01
} -result ok

test lshv-shift-levels-past {a high level just under 4.4 V and a low level just over 0.1 V} -body {
    set run [lshv_run lshv-shift-levels-past shift lshv.spice $shifter {high_drop 0.601 low_level 0.101}]
    list [near [reading $run voh_v] 4.399 0.0002] [near [reading $run vol_v] 0.101 0.0002] \
        [near [reading $run pd_drop_v] 0.601 0.0002]
} -result {ok ok ok}

test lshv-shift-drop-past {pd 0.201 V below vdd} -body {
    set run [lshv_run lshv-shift-drop-past shift lshv.spice $shifter {high_drop 0.201}]
    list [near [reading $run pd_drop_v] 0.201 0.0002] [near [reading $run voh_v] 4.799 0.0002]
} -result {ok ok}

test lshv-shift-drop-under {pd 0.199 V below vdd, and a low level just under 0.1 V} -body {
    set run [lshv_run lshv-shift-drop-under shift lshv.spice $shifter {high_drop 0.199 low_level 0.099}]
    list [near [reading $run pd_drop_v] 0.199 0.0002] [near [reading $run vol_v] 0.099 0.0002]
} -result {ok ok}

# static: the model's input lines draw 3.6 mA from pd_lv when it is high, which must not show

test lshv-static-low-larger {the larger currents with pd_lv low} -body {
    set run [lshv_run lshv-static-low-larger static lshv.spice $shifter \
        {idd_low 80n idd_high 30n iddl_low 7n iddl_high 2n}]
    list [near [reading $run idd_na] 80.0 0.01] [near [reading $run iddl_na] 7.0 0.01]
} -result {ok ok}

test lshv-static-high-larger {the larger currents with pd_lv high} -body {
    set run [lshv_run lshv-static-high-larger static lshv.spice $shifter \
        {idd_low 30n idd_high 80n iddl_low 2n iddl_high 7n}]
    list [near [reading $run idd_na] 80.0 0.01] [near [reading $run iddl_na] 7.0 0.01]
} -result {ok ok}

test lshv-static-past {100.5 nA into vdd with pd_lv low and into vddl with pd_lv high} -body {
    set run [lshv_run lshv-static-past static lshv.spice $shifter \
        {idd_low 100.5n idd_high 20n iddl_low 20n iddl_high 100.5n}]
    list [near [reading $run idd_na] 100.5 0.01] [near [reading $run iddl_na] 100.5 0.01]
} -result {ok ok}

test lshv-static-under {99.5 nA into vdd with pd_lv high and into vddl with pd_lv low} -body {
    set run [lshv_run lshv-static-under static lshv.spice $shifter \
        {idd_low 20n idd_high 99.5n iddl_low 99.5n iddl_high 20n}]
    list [near [reading $run idd_na] 99.5 0.01] [near [reading $run iddl_na] 99.5 0.01]
} -result {ok ok}

test lshv-static-outward {120 nA out of vdd outweighs 30 nA into it} -body {
    set run [lshv_run lshv-static-outward static lshv.spice $shifter {idd_low -120n idd_high 30n}]
    near [reading $run idd_na] 120.0 0.01
} -result ok

test lshv-static-tiny {0.5 pA reads 5e-4 nA, not zero} -body {
    set run [lshv_run lshv-static-tiny static lshv.spice $shifter \
        {idd_low 0.5p idd_high 0.2p iddl_low 0.2p iddl_high 0.5p}]
    list [near [reading $run idd_na] 5e-4 1e-6] [near [reading $run iddl_na] 5e-4 1e-6]
} -result {ok ok}

# nolv: the transient starts from the operating point, so its lowest pd never lies above it

test lshv-nolv-operating-point-lower {pd 0.3 V below vdd with vddl at 0 V, and no dip on the ramp} -body {
    set run [lshv_run lshv-nolv-operating-point-lower nolv lshv_supply.spice $sequencer {held_drop 0.3}]
    list [near [reading $run pd_v] 4.7 0.001] [near [reading $run pd_drop_v] 0.3 0.001]
} -result {ok ok}

test lshv-nolv-ramp-lower {pd 0.05 V below vdd with vddl at 0 V, and 0.3 V more at vddl of 0.2 V to 0.3 V} -body {
    set run [lshv_run lshv-nolv-ramp-lower nolv lshv_supply.spice $sequencer {held_drop 0.05 level_dip1 0.3}]
    list [near [reading $run pd_v] 4.65 0.001] [near [reading $run pd_drop_v] 0.35 0.001]
} -result {ok ok}

# released at 0.8 V, pd follows pd_lv for the last half of the ramp, and would fall were pd_lv held low
test lshv-nolv-tied {pd_lv follows vddl, so pd stays high after the release} -body {
    set run [lshv_run lshv-nolv-tied nolv lshv_supply.spice $sequencer {release 0.8}]
    list [near [reading $run pd_v] 5.0 0.001] [near [reading $run pd_drop_v] 0.0 0.001]
} -result {ok ok}

test lshv-nolv-drop-past {pd 0.201 V below vdd} -body {
    set run [lshv_run lshv-nolv-drop-past nolv lshv_supply.spice $sequencer {held_drop 0.201}]
    list [near [reading $run pd_drop_v] 0.201 0.001] [near [reading $run pd_v] 4.799 0.001]
} -result {ok ok}

test lshv-nolv-drop-under {pd 0.199 V below vdd} -body {
    set run [lshv_run lshv-nolv-drop-under nolv lshv_supply.spice $sequencer {held_drop 0.199}]
    near [reading $run pd_drop_v] 0.199 0.001
} -result ok

test lshv-nolv-level-past {pd just under 4.4 V} -body {
    set run [lshv_run lshv-nolv-level-past nolv lshv_supply.spice $sequencer {held_drop 0.601}]
    near [reading $run pd_v] 4.399 0.001
} -result ok

test lshv-nolv-current {1000.5 nA into vdd with vddl at 0 V, not the current of either state} -body {
    set run [lshv_run lshv-nolv-current nolv lshv.spice $shifter {idd_off 1000.5n idd_low 3n idd_high 4n}]
    near [reading $run idd_na] 1000.5 0.01
} -result ok

# release: vddl rises at 0.05 V/us and the largest step is 20 ns, so 1 mV apart

test lshv-release-known {release at 1.3 V} -body {
    set run [lshv_run lshv-release-known release lshv.spice $shifter {release 1.3}]
    near [reading $run release_v] 1.3 0.002
} -result ok

test lshv-release-other {release at 1.55 V} -body {
    set run [lshv_run lshv-release-other release lshv.spice $shifter {release 1.55}]
    near [reading $run release_v] 1.55 0.002
} -result ok

test lshv-release-never {a release above the 2.0 V of the ramp prints no level} -body {
    set run [lshv_run lshv-release-never release lshv.spice $shifter {release 2.5}]
    list [printed $run release_v] [dict get $run failed]
} -result {none 0}

# run logs

set figures {tpd_rise_ns tpd_fall_ns voh_v vol_v pd_drop_v idd_na iddl_na pd_v
    vdd_ramp_drop_v lv_loss_drop_v lv_low_drop_v release_v}

test lshv-log-garbled {only well-formed numbers are read as figures} -body {
    set run [bench_log lshv_garbled.txt]
    lmap figure $figures {reading $run $figure}
} -result {none none none none none none none none none none none none}

test lshv-log-empty {an empty log gives no figure} -body {
    set run [bench_log lshv_empty.txt]
    lmap figure $figures {reading $run $figure}
} -result {none none none none none none none none none none none none}

cleanupTests
