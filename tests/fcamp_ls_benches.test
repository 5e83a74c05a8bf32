package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] bench_lib.tcl]

# stand-in settings that a test does not name; currents in A, times in s
set supply_defaults {
    release 1.0 idd_on 400u iddl_on 30u bias_on 7u idd_pd 1.2u iddl_pd 0.4u bias_pd 0.15u
    idd_nolv 0.9u iddl_nolv 0.3u bias_nolv 0.25u
}
set sequence_defaults {run_current 400u ramp_current 0.3u loss_current 0.5u bias_on 7u bias_off 0.15u}
set wake_defaults {wake_delay 2u sense_vdd 0 rise_current 100u fall_current 40u}

# a bench at tt with vddl at 1.8 V, which bench_lib's header leaves out
proc ls_run {name bench model defaults settings} {
    bench_run $name $bench $model -param [dict merge {vddl 1.8} $defaults $settings]
}

# supply: each current of the state is counted once, but that into vddl with vddl at 0 V

test ls-supply-known {0.437 mA awake, 1.75 uA powered down and 1.15 uA with vddl at 0 V} -body {
    set run [ls_run ls-supply-known ls_supply fcamp_ls_supply.spice $supply_defaults {}]
    list [near [reading $run idd_ma] [expr {(400 + 30 + 7) / 1e3}] 0.0005] \
        [near [reading $run idd_pd_ua] [expr {1.2 + 0.4 + 0.15}] 0.001] \
        [near [reading $run idd_nolv_ua] [expr {0.9 + 0.25}] 0.001]
} -result {ok ok ok}

test ls-supply-past {1.005 mA awake, 1.05 uA powered down and 2.05 uA with vddl at 0 V} -body {
    set run [ls_run ls-supply-past ls_supply fcamp_ls_supply.spice $supply_defaults \
        {idd_on 958u iddl_on 40u idd_pd 0.7u iddl_pd 0.2u idd_nolv 1.8u}]
    list [near [reading $run idd_ma] [expr {(958 + 40 + 7) / 1e3}] 0.0005] \
        [near [reading $run idd_pd_ua] [expr {0.7 + 0.2 + 0.15}] 0.001] \
        [near [reading $run idd_nolv_ua] [expr {1.8 + 0.25}] 0.001]
} -result {ok ok ok}

# with no release level the stand-in reads pd_lv at 0 V against half of vddl at 0 V as low
test ls-supply-awake-without-vddl {a block that stays awake with vddl at 0 V} -body {
    set run [ls_run ls-supply-awake-without-vddl ls_supply fcamp_ls_supply.spice $supply_defaults {release -1}]
    near [reading $run idd_nolv_ua] [expr {400 + 7}] 0.01
} -result ok

# seq: the amplifier runs on 400 uA and 7 uA of bias, and draws 0.15 uA of bias when off

test ls-seq-off {off with vddl absent, 0.3 uA after the vdd ramp and 0.5 uA after vddl is lost} -body {
    set run [ls_run ls-seq-off ls_seq fcamp_ls_seq.spice $sequence_defaults {}]
    list [near [reading $run idd_run_ma] 0.407 0.0005] [near [reading $run idd_ramp_ua] 0.45 0.001] \
        [near [reading $run idd_loss_ua] 0.65 0.001] [near [reading $run idd_seq_ua] 0.65 0.001]
} -result {ok ok ok ok}

test ls-seq-loss-larger {awake after vddl is lost} -body {
    set run [ls_run ls-seq-loss-larger ls_seq fcamp_ls_seq.spice $sequence_defaults {loss_current 400u}]
    list [near [reading $run idd_ramp_ua] 0.45 0.001] [near [reading $run idd_loss_ua] 400.15 0.01] \
        [near [reading $run idd_seq_ua] 400.15 0.01]
} -result {ok ok ok}

test ls-seq-ramp-larger {awake from the vdd ramp until vddl comes up} -body {
    set run [ls_run ls-seq-ramp-larger ls_seq fcamp_ls_seq.spice $sequence_defaults {ramp_current 400u}]
    list [near [reading $run idd_ramp_ua] 400.15 0.01] [near [reading $run idd_loss_ua] 0.65 0.001] \
        [near [reading $run idd_seq_ua] 400.15 0.01]
} -result {ok ok ok}

test ls-seq-loss-past {2.05 uA after vddl is lost} -body {
    set run [ls_run ls-seq-loss-past ls_seq fcamp_ls_seq.spice $sequence_defaults {loss_current 1.9u}]
    list [near [reading $run idd_loss_ua] 2.05 0.001] [near [reading $run idd_seq_ua] 2.05 0.001]
} -result {ok ok}

test ls-seq-never-awake {a block that stays off with vddl up gives no figure} -body {
    set run [ls_run ls-seq-never-awake ls_seq fcamp_ls_seq.spice $sequence_defaults \
        {run_current 0.2u bias_on 0.15u}]
    list [reading $run idd_seq_ua] [regexp -line {^error: .* never woke$} [dict get $run log]]
} -result {none 1}

test ls-seq-run-over {0.101 mA before vddl falls counts as awake} -body {
    set run [ls_run ls-seq-run-over ls_seq fcamp_ls_seq.spice $sequence_defaults {run_current 94u}]
    list [near [reading $run idd_run_ma] 0.101 0.0005] [near [reading $run idd_seq_ua] 0.65 0.001]
} -result {ok ok}

test ls-seq-run-under {0.099 mA before vddl falls gives no figure} -body {
    set run [ls_run ls-seq-run-under ls_seq fcamp_ls_seq.spice $sequence_defaults {run_current 92u}]
    reading $run idd_seq_ua
} -result none

# wake: both runs swing 2.475 V to the edge of the 1% band about 2.5 V; delays in us and
# currents in uA into the 10 pF load, with 0.02 us for the 20 ns step that the delayed edge falls on
proc ls_wake_time {delay current} {
    expr {$delay + 2.475 / ($current / 10.0)}
}

test ls-wake-rise-faster {the run from vdd is the slower} -body {
    set run [ls_run ls-wake-rise-faster ls_wake fcamp_ls_wake.spice $wake_defaults {}]
    near [reading $run twake_us] [ls_wake_time 2.0 40] 0.02
} -result ok

test ls-wake-fall-faster {the run from 0 V is the slower} -body {
    set run [ls_run ls-wake-fall-faster ls_wake fcamp_ls_wake.spice $wake_defaults \
        {wake_delay 2.5u rise_current 50u fall_current 100u}]
    near [reading $run twake_us] [ls_wake_time 2.5 50] 0.02
} -result ok

# pd_lv starts at 1.8 V, under half of vdd, so this block is awake from the start
test ls-wake-vdd-threshold {a block that reads pd_lv against half of vdd gives no figure} -body {
    set run [ls_run ls-wake-vdd-threshold ls_wake fcamp_ls_wake.spice $wake_defaults {sense_vdd 1}]
    reading $run twake_us
} -result none

test ls-wake-never {an output that is still at its preset level when the run ends gives no figure} -body {
    set run [ls_run ls-wake-never ls_wake fcamp_ls_wake.spice $wake_defaults {wake_delay 10u}]
    list [reading $run twake_us] [dict get $run failed]
} -result {none 1}

# ac and slew: the stand-ins work only with vddl up and pd_lv low

test ls-ac-known {2000 V/V with its pole at 6 kHz} -body {
    set run [ls_run ls-ac-known ls_ac fcamp_ls_onepole.spice {a0 2000 f1 6k} {}]
    set gbw [expr {6e3 * sqrt(2000.0 ** 2 - 1)}]
    list [near [reading $run gain_db] [expr {20 * log10(2000 / sqrt(1 + (1 / 6e3) ** 2))}] 0.01] \
        [near [reading $run gain_vv] 2000 1] \
        [near [reading $run gbw_mhz] [expr {$gbw / 1e6}] 0.012] \
        [near [reading $run pm_deg] [expr {180 - atan($gbw / 6e3) * 180 / acos(-1)}] 0.1]
} -result {ok ok ok ok}

test ls-ac-no-vddl {vddl at 0 V gives no figure} -body {
    set run [ls_run ls-ac-no-vddl ls_ac fcamp_ls_onepole.spice {a0 2000 f1 6k} {vddl 0}]
    list [reading $run gain_db] [reading $run gbw_mhz] [reading $run pm_deg] [dict get $run failed]
} -result {none none none 1}

test ls-slew-known {12 V/us up and 7 V/us down into 10 pF} -body {
    set run [ls_run ls-slew-known ls_slew fcamp_ls_slew.spice {rise_current 120u fall_current 70u} {}]
    list [near [reading $run sr_rise] 12.0 0.06] [near [reading $run sr_fall] 7.0 0.035]
} -result {ok ok}

test ls-slew-no-vddl {vddl at 0 V gives no figure} -body {
    set run [ls_run ls-slew-no-vddl ls_slew fcamp_ls_slew.spice {rise_current 120u fall_current 70u} {vddl 0}]
    list [reading $run sr_rise] [reading $run sr_fall] [dict get $run failed]
} -result {none none 1}

# run logs

set figures {gain_db gain_vv gbw_mhz pm_deg sr_rise sr_fall idd_ma idd_pd_ua idd_nolv_ua twake_us
    idd_run_ma idd_ramp_ua idd_loss_ua idd_seq_ua}

test ls-log-garbled {only well-formed numbers are read as figures} -body {
    set run [bench_log fcamp_ls_garbled.txt]
    lmap figure $figures {reading $run $figure}
} -result [lrepeat 14 none]

test ls-log-empty {an empty log gives no figure} -body {
    set run [bench_log lshv_empty.txt]
    lmap figure $figures {reading $run $figure}
} -result [lrepeat 14 none]

cleanupTests
