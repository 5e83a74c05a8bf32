#!/usr/bin/env tclsh
# usage: tclsh models/compare.tcl [DESIGN] MODEL_RUN REFERENCE_RUN
# DESIGN is fcamp (the default) or fcamp_ls, MODEL_RUN the signoff sim folder of
# models/DESIGN_model.toml at tt and REFERENCE_RUN a signoff run folder of signoff/DESIGN.toml; fcamp's
# model must have its offset set to the reference's offset sigma

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] .. study crossings.tcl]

# figure, source in the reference, source in the model, tolerance (absolute in the figure's unit,
# or relative in percent), unit, reason; a source is a row of values.csv at tt, the figure that a
# bench's log prints at tt, or a sigma row over the tt samples
dict set tables fcamp {
    gain            {row gain}                  {row gain}                  {absolute 0.3} dB
        "DC gain of the model, read by the bench at 1 Hz"
    gbw             {row gbw}                   {row gbw}                   {relative 2} MHz
        "two-pole fit to GB and margin, read on 10 points a decade"
    pm              {row pm}                    {row pm}                    {absolute 1} degree
        "as for GB; the transistor's higher poles are left out"
    slew_rise       {row slew_rise}             {row slew_rise}             {relative 3} V/us
        "tanh-limited single pole fitted to the 20% to 80% rate"
    slew_fall       {row slew_fall}             {row slew_fall}             {relative 3} V/us
        "as for the rising edge"
    swing_low       {row swing_low}             {row swing_low}             {absolute 0.005} V
        "gain straight in dB between the bench's levels, about 9 mV per dB near the end"
    swing_high      {row swing_high}            {row swing_high}            {absolute 0.005} V
        "as for the low end"
    gain_0v5        {row gain_swing_low}        {row gain_swing_low}        {absolute 0.5} dB
        "a point of the gain curve, read by the bench between two of its steps"
    gain_1v0        {log swing gain_1v0_db}     {log swing gain_1v0_db}     {absolute 0.5} dB
        "as at 0.5 V"
    gain_1v5        {log swing gain_1v5_db}     {log swing gain_1v5_db}     {absolute 0.5} dB
        "as at 0.5 V"
    gain_vdd_1v5    {log swing gain_vdd_1v5_db} {log swing gain_vdd_1v5_db} {absolute 0.5} dB
        "as at 0.5 V"
    gain_vdd_1v0    {log swing gain_vdd_1v0_db} {log swing gain_vdd_1v0_db} {absolute 0.5} dB
        "as at 0.5 V"
    gain_vdd_0v5    {row gain_swing_high}       {row gain_swing_high}       {absolute 0.5} dB
        "as at 0.5 V"
    supply_current  {row supply_current}        {row supply_current}        {relative 1} mA
        "a constant current in the model"
    pd_current      {row pd_current}            {row pd_current}            {absolute 0.01} uA
        "leakage a thousandth of its limit, a constant in the model"
    wakeup          {row wakeup}                {row wakeup}                {relative 5} us
        "one time constant to a threshold, then the slew, where the transistor's bias wakes gradually"
    offset          {sigma offset_sigma}        {log offset vos_mv}         {relative 1} mV
        "the model's offset set to the reference's sigma and read back, so a wrong sign is 200% off"
}

# the entries of a table that are named, in the table's order
proc pick {table names} {
    set picked {}
    foreach {name reference model tolerance unit reason} $table {
        if {$name in $names} {
            lappend picked $name $reference $model $tolerance $unit $reason
        }
    }
    return $picked
}

# fcamp_ls places fcamp's own layout, and its model carries fcamp's parameters, so the amplifier's
# figures keep fcamp's tolerances; lshv adds a delay of about 2 ns to the wake-up and its leakage
# to the currents
dict set tables fcamp_ls [concat \
    [pick [dict get $tables fcamp] {gain gbw pm slew_rise slew_fall supply_current pd_current wakeup}] {
    no_lv_current       {row no_lv_current}     {row no_lv_current}     {absolute 0.01} uA
        "as pd_current, with lshv's leakage added in the model"
    no_lv_current_seq   {row no_lv_current_seq} {log seq idd_seq_ua}    {absolute 0.01} uA
        "the transistor level's 2 us averages read a few nA above its operating point, the model's not; an amplifier left on draws 0.47 mA"
}]

proc fail {message} {
    puts stderr "compare: $message"
    exit 1
}

# a figure of a run from its source
proc reading {run values source} {
    set path [file join $run spec values.csv]
    lassign $source kind name detail
    switch -- $kind {
        row {
            return [model::row $values $path $name tt]
        }
        log {
            return [model::figure $run $name tt $detail]
        }
        sigma {
            return [model::sigma $values $path $name]
        }
    }
    error "unknown source $source"
}

proc number {value} {
    return [format %.5g $value]
}

proc main {argv} {
    global tables
    if {[llength $argv] == 2} {
        set argv [linsert $argv 0 fcamp]
    }
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh models/compare.tcl \[DESIGN\] MODEL_RUN REFERENCE_RUN"
        exit 2
    }
    lassign $argv design model_run reference_run
    if {![dict exists $tables $design]} {
        puts stderr "compare: no model of $design, only of [join [dict keys $tables] " and "]"
        exit 2
    }
    set figures [dict get $tables $design]
    set model_values [model::values [file join $model_run spec values.csv] schematic]
    set reference_values [model::values [file join $reference_run spec values.csv] layout]

    set rows {}
    set outside 0
    set worst ""
    set worst_share -1
    foreach {name reference_source model_source tolerance unit reason} $figures {
        set reference [reading $reference_run $reference_values $reference_source]
        set model [reading $model_run $model_values $model_source]
        lassign $tolerance kind bar
        set difference [expr {$model - $reference}]
        if {$kind eq "relative"} {
            if {$reference == 0} {
                error "$name of the reference is 0, so a difference in percent means nothing"
            }
            set measure [expr {100.0 * $difference / abs($reference)}]
            set shown "[format %+.3g $measure]%"
            set limit "$bar%"
        } else {
            set measure $difference
            set shown "[format %+.3g $measure] $unit"
            set limit "$bar $unit"
        }
        set share [expr {abs($measure) / $bar}]
        set status [expr {$share > 1 ? "outside" : ""}]
        incr outside [expr {$share > 1}]
        if {$share > $worst_share} {
            set worst_share $share
            set worst $name
        }
        lappend rows [list $name $unit [number $model] [number $reference] $shown $limit $status]
    }

    puts [crossings::table {figure unit model transistor difference tolerance status} $rows]
    puts ""
    puts "worst: $worst at [format %.2f $worst_share] of its tolerance"
    puts "compared [llength $rows] figures, $outside outside their tolerance"
    return [expr {$outside > 0}]
}

if {[catch {main $argv} result]} {
    fail $result
}
exit $result
