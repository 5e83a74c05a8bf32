namespace eval fcsize::verify {
    namespace path ::fcsize

    # relative tolerances, but node voltages in volts
    variable tolerances {gm1 0.15 gb 0.15 slew 0.15 idd 0.15 gain 0.4 nodes 0.15}

    # the hand figure gm1 is read from this device
    variable input_device M1

    variable pins {vdd vss inp inn out ibias pd}
    variable condition_keys {vdd cl ibias vcm step_low step_high}
    variable common_figures {idd gain gb sr_rise sr_fall}

    # unit and scale of each figure in the table
    variable units {
        gm1     {uS 1e-6}
        gb      {MHz 1e6}
        gain    {V/V 1}
        sr_rise {V/us 1e6}
        sr_fall {V/us 1e6}
        idd     {uA 1e-6}
    }
}

proc fcsize::verify::spice_name {text} {
    regexp {^[A-Za-z][A-Za-z0-9_]*$} $text
}

proc fcsize::verify::check_conditions {conditions} {
    variable condition_keys
    foreach key [concat $condition_keys nodes devices] {
        if {![dict exists $conditions $key]} {
            fail "conditions: no $key"
        }
    }
    foreach key $condition_keys {
        if {![finite [dict get $conditions $key]]} {
            fail "conditions: $key '[dict get $conditions $key]' is not a finite number"
        }
    }
    foreach key {vdd cl ibias} {
        if {[dict get $conditions $key] <= 0} {
            fail "conditions: $key must be above zero, read [dict get $conditions $key]"
        }
    }
    if {[dict get $conditions step_high] <= [dict get $conditions step_low]} {
        fail "conditions: step_high must be above step_low"
    }
    foreach key {nodes devices} {
        set seen {}
        foreach name [dict get $conditions $key] {
            if {![spice_name $name]} {
                fail "conditions: $key: '$name' is not a net or instance name"
            }
            if {[string tolower $name] in $seen} {
                fail "conditions: $key: $name given twice"
            }
            lappend seen [string tolower $name]
        }
    }
}

# netlisting

proc fcsize::verify::netlist {schematic folder} {
    set root [file dirname $fcsize::home]
    set name [file rootname [file tail $schematic]]
    set path [file join $folder $name.spice]
    if {![file isfile $schematic]} {
        fail "$schematic: no such schematic"
    }

    # xschem quits without a netlist when HOME holds no .xschem, so it is given one of its own
    set home [file join $folder home]
    file mkdir [file join $home .xschem]
    file delete $path
    set settings {set undo_type memory; set top_subckt 1; set lvs_netlist 1}
    if {[catch {exec env HOME=$home xschem -n -s -q -x --rcfile [file join $root xschemrc] \
            --tcl $settings -o $folder -N $name.spice $schematic 2>@1} output]} {
        fail "$schematic: xschem failed: [string trim $output]"
    }
    if {![file isfile $path] || [file size $path] == 0} {
        fail "$schematic: xschem wrote no netlist $path"
    }
    return $path
}

# pin order of the subcircuit, and the kit model under each instance
proc fcsize::verify::read_netlist {path name} {
    variable pins
    set order {}
    set models {}
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]
                && [string equal -nocase [lindex $words 1] $name]} {
            set order [lrange $words 2 end]
        }
        if {[string match -nocase x* [lindex $words 0]]} {
            set model {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                set model $word
            }
            dict set models [string tolower [lindex $words 0]] [string tolower $model]
        }
    }
    if {$order eq ""} {
        fail "$path: no .subckt $name"
    }
    if {[lsort $order] ne [lsort $pins]} {
        fail "$path: subcircuit $name has pins {$order}, expected {$pins}"
    }
    return [dict create order $order models $models]
}

# the op path of a device inside instance x1
proc fcsize::verify::device_path {netlist device} {
    set models [dict get $netlist models]
    foreach instance [list [string tolower $device] x[string tolower $device]] {
        if {[dict exists $models $instance]} {
            set model [dict get $models $instance]
            if {![string match sky130_fd_pr__* $model]} {
                fail "device $device is a $model, not a kit transistor"
            }
            return m.x1.$instance.m$model
        }
    }
    fail "device $device is not in the netlist"
}

# the deck

proc fcsize::verify::instance {name order connections model} {
    set line $name
    foreach pin $order {
        append line " " [dict get $connections $pin]
    }
    return "$line $model"
}

proc fcsize::verify::deck_text {name netlist conditions} {
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set, so the kit models cannot be found"
    }
    set order [dict get $netlist order]
    set follower [instance x1 $order \
        {vdd vdd1 vss 0 inp inp1 inn out1 out out1 ibias ibias1 pd pd} $name]
    set servo [instance x2 $order \
        {vdd vdd2 vss 0 inp inp2 inn inn2 out out2 ibias ibias2 pd pd} $name]
    set lines [list "* fcsize verify: $name at tt" \
        ".option seed=1" \
        ".option num_threads=1" \
        ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt" \
        ".temp 27" \
        ".include $name.spice" ""]
    foreach key {vdd cl ibias vcm step_low step_high} {
        lappend lines ".param $key=[format %.10g [dict get $conditions $key]]"
    }

    lappend lines "" "* follower: the op takes the dc value of Vinp1, the transient starts from its pulse" \
        "Vdd1 vdd1 0 {vdd}" \
        "Vref1 ref1 0 {vdd}" \
        "Bref1 ref1 iref1 I = {ibias} * min(v(ref1, iref1) / 0.1, 1)" \
        "Vibias1 iref1 ibias1 0" \
        "Vinp1 inp1 0 dc {vcm} pulse({step_low} {step_high} 1u 1n 1n 3u 10u)" \
        "Cload1 out1 0 {cl}" \
        $follower
    lappend lines "" "* open loop, out held at vcm by the L-C servo" \
        "Vdd2 vdd2 0 {vdd}" \
        "Vref2 ref2 0 {vdd}" \
        "Bref2 ref2 iref2 I = {ibias} * min(v(ref2, iref2) / 0.1, 1)" \
        "Vibias2 iref2 ibias2 0" \
        "Vinp2 inp2 0 {vcm}" \
        "Vdrive drive 0 0 ac 1" \
        "Lservo out2 inn2 1G" \
        "Cservo inn2 drive 1G" \
        "Cload2 out2 0 {cl}" \
        $servo
    lappend lines "" "Vpd pd 0 0" ""

    lappend lines .control "op"
    set printed {}
    foreach device [dict get $conditions devices] {
        set path [device_path $netlist $device]
        set label [string tolower $device]
        lappend lines "let gm_$label = @$path\[gm\]" "let id_$label = @$path\[id\]"
        lappend printed gm_$label id_$label
    }
    foreach node [dict get $conditions nodes] {
        set label [string tolower $node]
        lappend lines "let v_$label = v(x1.$label)"
        lappend printed v_$label
    }
    lappend lines "let idd = -i(vdd1) + i(vibias1)"
    lappend printed idd
    foreach figure $printed {
        lappend lines "print $figure"
    }

    lappend lines "" "ac dec 100 1 1G" \
        "let loop = v(out2) / (v(inp2) - v(inn2))" \
        "let loop_db = db(loop)" \
        "let loop_phase = cph(loop) * 180 / pi" \
        "let phase_start = loop_phase\[0\]" \
        "meas ac gb when loop_db=0 fall=1 > measures.txt" \
        "* an inverting amplifier would hold the servo by positive feedback, so its figures mean nothing" \
        "if abs(phase_start) < 45" \
        "  let gain = mag(loop\[0\])" \
        "  print gain" \
        "  print gb" \
        "else" \
        "  echo error: open-loop phase at 1 Hz is \$&phase_start degrees" \
        "end"

    lappend lines "" "tran 1n 7u 0 1n" \
        "meas tran in_low find v(inp1) at=1u >> measures.txt" \
        "meas tran in_high find v(inp1) at=4u >> measures.txt" \
        "meas tran out_low find v(out1) at=1u >> measures.txt" \
        "meas tran out_high find v(out1) at=4u >> measures.txt" \
        "meas tran out_end find v(out1) at=7u >> measures.txt" \
        "meas tran high_before find v(out1) at=3.8u >> measures.txt" \
        "meas tran end_before find v(out1) at=6.8u >> measures.txt" \
        "let in_step = in_high - in_low" \
        "let rise_step = out_high - out_low" \
        "let fall_step = out_high - out_end" \
        "let rise_20 = out_low + 0.2 * rise_step" \
        "let rise_80 = out_low + 0.8 * rise_step" \
        "let fall_20 = out_high - 0.2 * fall_step" \
        "let fall_80 = out_high - 0.8 * fall_step" \
        "meas tran t_rise_20 when v(out1)=\$&rise_20 rise=1 td=1u >> measures.txt" \
        "meas tran t_rise_80 when v(out1)=\$&rise_80 rise=1 td=1u >> measures.txt" \
        "meas tran t_fall_20 when v(out1)=\$&fall_20 fall=1 td=4u >> measures.txt" \
        "meas tran t_fall_80 when v(out1)=\$&fall_80 fall=1 td=4u >> measures.txt" \
        "* a step not settled by the next edge gives no slope" \
        "let drift_high = abs(out_high - high_before)" \
        "let drift_end = abs(out_end - end_before)" \
        "if drift_high < 2m & drift_end < 2m & rise_step > 0.9 * in_step & fall_step > 0.9 * in_step" \
        "  let sr_rise = 0.6 * rise_step / (t_rise_80 - t_rise_20)" \
        "  let sr_fall = 0.6 * fall_step / (t_fall_80 - t_fall_20)" \
        "  print sr_rise" \
        "  print sr_fall" \
        "else" \
        "  echo error: output not settled before an edge, drifts of \$&drift_high V and \$&drift_end V" \
        "end" \
        .endc .end
    return [join $lines \n]\n
}

# running and reading

# the names printed by the deck, each of which the output must hold once
proc fcsize::verify::expected_figures {deck} {
    variable common_figures
    set figures $common_figures
    foreach line [split [read_text $deck] \n] {
        if {[regexp {^\s*print\s+([a-z_][a-z0-9_]*)\s*$} $line -> name] && $name ni $figures} {
            lappend figures $name
        }
    }
    return $figures
}

proc fcsize::verify::parse {text deck} {
    set expected [expected_figures $deck]
    set figures [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        # progress counters overwrite themselves with a bare carriage return
        foreach part [split $line \r] {
            if {[regexp -nocase {^\s*(error|fatal)|simulation\(s\) aborted} $part]} {
                fail "$deck: ngspice failed, output line $number: [string trim $part]"
            }
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $part -> name value]} {
                continue
            }
            set name [string tolower $name]
            if {$name ni $expected} {
                continue
            }
            if {[dict exists $figures $name]} {
                fail "$deck: $name printed twice, again on output line $number"
            }
            if {![is_number $value] || ![finite $value]} {
                fail "$deck: $name on output line $number is '$value', not a finite number"
            }
            scan $value %g parsed
            dict set figures $name $parsed
        }
    }
    set absent {}
    foreach name $expected {
        if {![dict exists $figures $name]} {
            lappend absent $name
        }
    }
    if {[llength $absent]} {
        fail "$deck: output has no [join $absent {, }]"
    }
    return $figures
}

# the output as written, so that line numbers are those of an editor
proc fcsize::verify::read_output {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        fail "$path: cannot be read"
    }
    fconfigure $channel -translation lf
    set text [read $channel]
    close $channel
    return $text
}

# one batch run of a deck in its own folder; returns the figures it printed
proc fcsize::verify::run {deck} {
    set folder [file dirname $deck]
    set output [file join $folder ngspice.out]
    file delete $output [file join $folder measures.txt]
    file mkdir [file join $folder home]
    # kit models are read in hs compatibility mode, as the sign-off runs read them
    replace_file [file join $folder .spiceinit] "set ngbehavior=hsa\n"

    set status 0
    set script {cd "$1" && exec env HOME="$2" ngspice -b "$3" > ngspice.out 2>&1}
    if {[catch {exec sh -c $script sh $folder [file join $folder home] [file tail $deck]}]} {
        set status -1
        if {[lindex $::errorCode 0] eq "CHILDSTATUS"} {
            set status [lindex $::errorCode 2]
        }
    }
    if {![file isfile $output]} {
        fail "$deck: ngspice left no output $output"
    }
    set text [read_output $output]
    if {$status != 0} {
        set last [lrange [split [string trim $text] \n] end-4 end]
        fail "$deck: ngspice exited with status $status\n[join $last \n]"
    }
    return [parse $text $deck]
}

proc fcsize::verify::simulate {schematic conditions folder} {
    variable common_figures
    check_conditions $conditions
    set folder [file normalize $folder]
    set schematic [file normalize $schematic]
    file mkdir $folder
    set name [file rootname [file tail $schematic]]
    if {![spice_name $name]} {
        fail "$schematic: '$name' cannot name a subcircuit"
    }

    set netlist [read_netlist [netlist $schematic $folder] $name]
    set deck [file join $folder deck.spice]
    replace_file $deck [deck_text $name $netlist $conditions]
    set figures [run $deck]

    set result [dict create gm {} id {} nodes {}]
    foreach device [dict get $conditions devices] {
        set label [string tolower $device]
        dict set result gm $device [dict get $figures gm_$label]
        dict set result id $device [dict get $figures id_$label]
    }
    foreach node [dict get $conditions nodes] {
        dict set result nodes $node [dict get $figures v_[string tolower $node]]
    }
    foreach figure $common_figures {
        dict set result $figure [dict get $figures $figure]
    }
    return $result
}

# comparison

proc fcsize::verify::figure {values figure side} {
    if {![dict exists $values $figure]} {
        fail "$figure: no $side figure"
    }
    set value [dict get $values $figure]
    if {![finite $value]} {
        fail "$figure: $side figure '$value' is not a finite number"
    }
    return $value
}

proc fcsize::verify::tolerance {tolerances key} {
    if {![dict exists $tolerances $key]} {
        fail "$key: no tolerance"
    }
    set value [dict get $tolerances $key]
    if {![finite $value] || $value <= 0} {
        fail "$key: tolerance '$value' is not a finite number above zero"
    }
    return $value
}

proc fcsize::verify::relative_row {figure hand simulated tolerance} {
    foreach {side value} [list hand $hand simulated $simulated] {
        if {$value <= 0} {
            fail "$figure: $side figure $value is not above zero, so no ratio is taken"
        }
    }
    set ratio [expr {double($simulated) / $hand}]
    set verdict [expr {abs(log($ratio)) <= log(1.0 + $tolerance) ? "pass" : "MISS"}]
    return [list $figure $hand $simulated $ratio $tolerance $verdict]
}

proc fcsize::verify::compare {hand simulated tolerances} {
    set rows {}
    foreach {figure key} {gm1 gm1 gb gb gain gain sr_rise slew sr_fall slew idd idd} {
        lappend rows [relative_row $figure [figure $hand $key hand] \
            [figure $simulated $figure simulated] [tolerance $tolerances $key]]
    }

    set limit [tolerance $tolerances nodes]
    foreach side {hand simulated} {
        if {![dict exists [set $side] nodes]} {
            fail "nodes: no $side node voltages"
        }
    }
    foreach node [dict keys [dict get $hand nodes]] {
        set expected [figure [dict get $hand nodes] $node "hand node"]
        set measured [figure [dict get $simulated nodes] $node "simulated node"]
        set difference [expr {double($measured) - $expected}]
        set verdict [expr {abs($difference) <= $limit ? "pass" : "MISS"}]
        lappend rows [list v($node) $expected $measured $difference $limit $verdict]
    }
    return $rows
}

proc fcsize::verify::table {rows} {
    variable units
    set layout "%-10s  %14s  %14s  %10s  %9s  %s"
    set lines [list [format $layout figure hand simulated ratio tolerance verdict]]
    foreach row $rows {
        lassign $row figure hand simulated ratio tolerance verdict
        if {[dict exists $units $figure]} {
            lassign [dict get $units $figure] unit scale
            set hand "[show [expr {$hand / $scale}] 4] $unit"
            set simulated "[show [expr {$simulated / $scale}] 4] $unit"
            set ratio [format %.3f $ratio]
            set tolerance "[format %g [expr {100.0 * $tolerance}]] %"
        } else {
            set hand [format "%.3f V" $hand]
            set simulated [format "%.3f V" $simulated]
            set ratio [format "%+.3f V" $ratio]
            set tolerance [format "%g V" $tolerance]
        }
        lappend lines [format $layout $figure $hand $simulated $ratio $tolerance $verdict]
    }
    return [join $lines \n]
}

# the command

proc fcsize::verify::command {arguments} {
    variable tolerances
    variable input_device
    set usage $fcsize::usage
    lassign [spec_command verify $arguments {
        {process.arg "" "constants: sky130"}
        {schematic.arg "" "the sized schematic"}
        {constants.arg "" "folder of the extracted constants (build/process)"}
        {folder.arg "" "run folder, build/verify by default"}}] spec_path values
    foreach option {process schematic} {
        if {[dict get $values $option] eq ""} {
            usage_error "fcsize verify needs --$option\n$usage"
        }
    }
    set folder [dict get $values folder]
    if {$folder eq ""} {
        set folder [file join [file dirname $fcsize::home] build verify]
    }

    if {[dict get $values process] ne "sky130"} {
        usage_error "fcsize verify needs --process sky130, whose sizing it simulates\n$usage"
    }
    set spec [read_spec $spec_path]
    set corners [read_sky130 [dict get $values constants] tt ss_cold ss_hot]
    set hand [fcsize::hand_figures $spec [dict get $corners tt] [dict remove $corners tt]]
    if {![dict exists $hand conditions]} {
        fail "hand figures carry no conditions"
    }
    set simulated [simulate [dict get $values schematic] [dict get $hand conditions] $folder]
    dict set simulated gm1 [dict get $simulated gm $input_device]
    set rows [compare $hand $simulated $tolerances]
    puts [table $rows]

    set missed {}
    foreach row $rows {
        if {[lindex $row end] ne "pass"} {
            lappend missed [lindex $row 0]
        }
    }
    if {[llength $missed]} {
        fail "verify: [join $missed {, }] outside tolerance"
    }
}
