package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] lshv_lib.tcl]

# seq: vdd rises at 5 V/us and at 0.5 V/us, so fast_dip shows in the 1 us ramp and slow_dip in the
# 10 us one; with release at 1.35 V, vddl falls through it 10.25 us into the loss run

test lshv-seq-ramp-fast-worse {0.15 V in the 1 us ramp, 0.05 V in the 10 us ramp} -body {
    set run [lshv_run lshv-seq-ramp-fast-worse seq lshv_supply.spice $sequencer {fast_dip 0.15 slow_dip 0.05}]
    near [reading $run vdd_ramp_drop_v] 0.15 0.001
} -result ok

test lshv-seq-ramp-slow-worse {0.05 V in the 1 us ramp, 0.15 V in the 10 us ramp} -body {
    set run [lshv_run lshv-seq-ramp-slow-worse seq lshv_supply.spice $sequencer {fast_dip 0.05 slow_dip 0.15}]
    near [reading $run vdd_ramp_drop_v] 0.15 0.001
} -result ok

# the dip of the 1 us ramp is in its 0.2 ns run, the dip from 3 us to 4 us in the 10 ns run after it
test lshv-seq-ramp-fine-worse {0.15 V in the 1 us ramp, 0.05 V from 3 us to 4 us} -body {
    set run [lshv_run lshv-seq-ramp-fine-worse seq lshv_supply.spice $sequencer {fast_dip 0.15 hold_dip 0.05}]
    near [reading $run vdd_ramp_drop_v] 0.15 0.001
} -result ok

test lshv-seq-ramp-hold-worse {0.05 V in the 1 us ramp, 0.15 V from 3 us to 4 us} -body {
    set run [lshv_run lshv-seq-ramp-hold-worse seq lshv_supply.spice $sequencer {fast_dip 0.05 hold_dip 0.15}]
    near [reading $run vdd_ramp_drop_v] 0.15 0.001
} -result ok

test lshv-seq-ramp-low-vdd {pd at 0 V until vdd reaches 1.4 V is not counted} -body {
    set run [lshv_run lshv-seq-ramp-low-vdd seq lshv_supply.spice $sequencer {power_on 1.4 fast_dip 0.05}]
    near [reading $run vdd_ramp_drop_v] 0.05 0.001
} -result ok

test lshv-seq-ramp-past {a drop of 0.201 V in the ramps is counted there only} -body {
    set run [lshv_run lshv-seq-ramp-past seq lshv_supply.spice $sequencer {fast_dip 0.201 slow_dip 0.201}]
    list [near [reading $run vdd_ramp_drop_v] 0.201 0.001] [near [reading $run lv_loss_drop_v] 0.0 0.001] \
        [near [reading $run lv_low_drop_v] 0.0 0.001]
} -result {ok ok ok}

test lshv-seq-ramp-under {a drop of 0.199 V in the ramps} -body {
    set run [lshv_run lshv-seq-ramp-under seq lshv_supply.spice $sequencer {fast_dip 0.199 slow_dip 0.199}]
    near [reading $run vdd_ramp_drop_v] 0.199 0.001
} -result ok

test lshv-seq-loss-first-worse {0.15 V from 13.25 us to 13.75 us, then 0.05 V from 14.75 us} -body {
    set run [lshv_run lshv-seq-loss-first-worse seq lshv_supply.spice $sequencer {loss_dip1 0.15 loss_dip2 0.05}]
    near [reading $run lv_loss_drop_v] 0.15 0.001
} -result ok

test lshv-seq-loss-last-worse {0.05 V from 13.25 us to 13.75 us, then 0.15 V from 14.75 us} -body {
    set run [lshv_run lshv-seq-loss-last-worse seq lshv_supply.spice $sequencer {loss_dip1 0.05 loss_dip2 0.15}]
    near [reading $run lv_loss_drop_v] 0.15 0.001
} -result ok

test lshv-seq-loss-window {0.3 V ending 0.15 us before the window is not counted; 0.201 V ending 0.05 us before the end is} -body {
    set run [lshv_run lshv-seq-loss-window seq lshv_supply.spice $sequencer \
        {loss_dip1 0.3 loss_start1 1u loss_end1 2.6u loss_dip2 0.201 loss_start2 5.4u loss_end2 5.7u}]
    list [near [reading $run lv_loss_drop_v] 0.201 0.001] [near [reading $run vdd_ramp_drop_v] 0.0 0.001]
} -result {ok ok}

test lshv-seq-loss-under {0.199 V after vddl falls} -body {
    set run [lshv_run lshv-seq-loss-under seq lshv_supply.spice $sequencer {loss_dip1 0.199}]
    near [reading $run lv_loss_drop_v] 0.199 0.001
} -result ok

test lshv-seq-loss-never-low {with vddl never seen, pd is not low before vddl falls, so no figure} -body {
    set run [lshv_run lshv-seq-loss-never-low seq lshv_supply.spice $sequencer {release 1.9}]
    list [printed $run lv_loss_drop_v] [dict get $run failed] [string is double -strict [reading $run vdd_ramp_drop_v]]
} -result {none 0 1}

test lshv-seq-low-first-worse {0.15 V at vddl of 0.2 V to 0.3 V, then 0.05 V at 0.7 V to 0.8 V} -body {
    set run [lshv_run lshv-seq-low-first-worse seq lshv_supply.spice $sequencer {level_dip1 0.15 level_dip2 0.05}]
    list [near [reading $run lv_low_drop_v] 0.15 0.001] [near [reading $run vdd_ramp_drop_v] 0.0 0.001]
} -result {ok ok}

test lshv-seq-low-last-worse {0.05 V at vddl of 0.2 V to 0.3 V, then 0.15 V at 0.7 V to 0.8 V} -body {
    set run [lshv_run lshv-seq-low-last-worse seq lshv_supply.spice $sequencer {level_dip1 0.05 level_dip2 0.15}]
    near [reading $run lv_low_drop_v] 0.15 0.001
} -result ok

test lshv-seq-low-past {0.201 V while vddl ramps to 1.0 V} -body {
    set run [lshv_run lshv-seq-low-past seq lshv_supply.spice $sequencer {level_dip2 0.201}]
    near [reading $run lv_low_drop_v] 0.201 0.001
} -result ok

test lshv-seq-low-under {0.199 V while vddl ramps to 1.0 V} -body {
    set run [lshv_run lshv-seq-low-under seq lshv_supply.spice $sequencer {level_dip2 0.199}]
    near [reading $run lv_low_drop_v] 0.199 0.001
} -result ok

# released at 0.9 V, pd follows pd_lv, which the bench holds at 0 V
test lshv-seq-low-released {a release below 1.0 V turns the amplifier on during the vddl ramp} -body {
    set run [lshv_run lshv-seq-low-released seq lshv_supply.spice $sequencer {release 0.9}]
    near [reading $run lv_low_drop_v] 5.0 0.001
} -result ok

cleanupTests
