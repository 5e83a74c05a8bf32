package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] fcsize_lib.tcl]

set extract_cases [file join $root tests cases extract]
set extract_fixture [file join $root tests fixtures extract tt_nfet_sweeps.txt]
set extract_long_fixture [file join $root tests fixtures extract tt_pfet_l2_sweeps.txt]
set extract_scratch [file join $root build tests extract]
file mkdir $extract_scratch

# "ok", or how far a value is from the one expected
proc extract_near {value expected tolerance {relative 0}} {
    if {![string is double -strict $value]} {
        return "read $value, expected $expected"
    }
    set allowed [expr {$relative ? $tolerance * abs($expected) : $tolerance}]
    if {abs($value - $expected) > $allowed} {
        return "read $value, expected $expected within $allowed"
    }
    return ok
}

# key -> value of a process file, read line by line without the product's reader
proc extract_plain_read {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set pairs {}
    foreach line $lines {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^set (\S+) +(\S+)$} $line -> key value]} {
            error "$path: not a set line: $line"
        }
        lappend pairs $key $value
    }
    return $pairs
}

# keys that are missing, given twice, unknown, or not finite and above zero
proc extract_pair_faults {pairs} {
    set faults {}
    set seen {}
    foreach {key value} $pairs {
        if {$key in $seen} {
            lappend faults "$key twice"
        }
        lappend seen $key
        if {$key ni $fcsize::extract::keys} {
            lappend faults "$key unknown"
        }
        if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value] || $value <= 0} {
            lappend faults "$key = $value"
        }
    }
    foreach key $fcsize::extract::keys {
        if {$key ni $seen} {
            lappend faults "$key missing"
        }
    }
    return $faults
}

# a run folder holding a deck, a log and optionally sweeps.txt, as a finished run leaves it
proc extract_run_folder {name log {sweeps {}}} {
    global extract_scratch
    set folder [file join $extract_scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach {file text} [list deck.spice "* $name\n.end\n" run.log $log] {
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    if {$sweeps ne ""} {
        file copy $sweeps [file join $folder sweeps.txt]
    }
    return $folder
}

# the failure of a finished run, or none
proc extract_refusal {folder status {kind full}} {
    if {[catch {fcsize::extract::result $folder $status $kind} message options]} {
        if {[dict get $options -errorcode] ne "FCSIZE"} {
            return "internal error: $message"
        }
        return $message
    }
    return none
}

# constants of the fixture, the tt nfet sweeps of a real run
proc extract_fixture_constants {} {
    global extract_fixture
    set deck [file join tests fixtures extract deck.spice]
    set sweeps [fcsize::extract::parse_sweeps [tcltest::viewFile $extract_fixture] $deck]
    fcsize::extract::constants $sweeps n $deck
}

# gds/ID table of the long fixture, the tt pfet sweeps of a real gds run at 2 um
proc extract_long_constants {} {
    global extract_long_fixture
    set deck [file join tests fixtures extract deck.spice]
    set sweeps [fcsize::extract::parse_sweeps [tcltest::viewFile $extract_long_fixture] $deck gds]
    fcsize::extract::long_constants $sweeps p $deck
}

# a copy of the long fixture with its last line changed, as a file
proc extract_long_tail {name last} {
    global extract_long_fixture extract_scratch
    set lines [split [string trimright [tcltest::viewFile $extract_long_fixture] \n] \n]
    set path [file join $extract_scratch $name.txt]
    set channel [open $path w]
    puts -nonewline $channel [join [concat [lrange $lines 0 end-1] $last] \n]\n
    close $channel
    return $path
}

# ideal square-law sweep on the fit grid: ID = KP'/2 (W/L) (VGS - VT)^2 above VT
proc extract_square_law {kp vt step} {
    set ratio [expr {$fcsize::extract::width / $fcsize::extract::length}]
    set vgs_values {}
    set id_values {}
    set count [expr {int(round(3.0 / $step)) + 1}]
    for {set index 0} {$index < $count} {incr index} {
        set vgs [expr {$index * $step}]
        set overdrive [expr {max($vgs - $vt, 0.0)}]
        lappend vgs_values $vgs
        lappend id_values [expr {0.5 * $kp * $ratio * $overdrive ** 2}]
    }
    list $vgs_values $id_values
}

# fixture

# values of the tt nfet fixture as fitted when it was taken
test extract-fixture-values {KP', VT, a VT with body effect and two gds/ID of the fixture} -body {
    set constants [extract_fixture_constants]
    list [extract_near [dict get $constants kp_n] 82.45e-6 0.02 1] \
        [extract_near [dict get $constants vt_n] 0.7485 0.005] \
        [extract_near [dict get $constants vt_n_sb_1] 1.0675 0.005] \
        [extract_near [dict get $constants lambda_n_vds_0.3] 0.2672 0.02 1] \
        [extract_near [dict get $constants lambda_n_vds_3] 0.02512 0.02 1] \
        [extract_near [dict get $constants lambda_n] 0.02512 0.02 1]
} -result {ok ok ok ok ok ok}

test extract-fixture-body {VT rises with VSB, and gds/ID at 0.3 V exceeds gds/ID at 3 V} -body {
    set constants [extract_fixture_constants]
    set rising 1
    set previous [dict get $constants vt_n]
    foreach vsb {0.5 1 1.5 2 2.5 3} {
        set vt [dict get $constants vt_n_sb_$vsb]
        if {$vt <= $previous} {
            set rising 0
        }
        set previous $vt
    }
    list $rising [expr {[dict get $constants lambda_n_vds_0.3] > [dict get $constants lambda_n_vds_3]}]
} -result {1 1}

test extract-fixture-result {the fixture read as a finished run gives its 52 sweeps} -body {
    set folder [extract_run_folder fixture "" $extract_fixture]
    llength [fcsize::extract::result $folder 0]
} -result 52

# each case holds the fixture's lines up to its fault, since the parser stops at the first
foreach {file expected} {
    not_number.txt      {sweeps.txt:60: '1.12412302e-l1' is not a number}
    nan.txt             {sweeps.txt:60: 'nan' is not a number}
    extra_column.txt    {sweeps.txt:50: expected VGS and ID, read '9.20000000e-02 8.64669447e-12 2.50000000e+00'}
    truncated.txt       {sweeps.txt ends early, after line 100}
    missing_section.txt {sweeps.txt:1: expected 'section 0 2.5', read 'section 0.5 2.5'}
    short_section.txt   {sweeps.txt:1504: expected VGS and ID, read 'section 0.5 2.5'}
    out_of_order.txt    {sweeps.txt:40: VGS 0.074 V out of order, expected 0.072 V}
    wrong_bias.txt      {sweeps.txt:2: VSB of 0.5 V, not 0 V}
} {
    test "extract-garbled-$file" "a garbled output names its deck: $file" -body {
        set folder [extract_run_folder garbled "" [file join $extract_cases $file]]
        set message [extract_refusal $folder 0]
        list [string equal $message "[file join $folder deck.spice]: $expected"] $message
    } -match glob -result {1 *}
}

test extract-no-output {a run that wrote no sweeps.txt fails and names its deck} -body {
    set folder [extract_run_folder silent "Note: Simulation executed from .control section\n"]
    extract_refusal $folder 0
} -match glob -result "*/build/tests/extract/silent/deck.spice: ngspice wrote no sweeps.txt*"

test extract-error-line {an error line of ngspice fails the run even at status 0} -body {
    set folder [extract_run_folder error_line "Error: unknown subckt: xn d g s b nokit_nfet\n" \
        $extract_fixture]
    extract_refusal $folder 0
} -match glob -result "*/error_line/deck.spice: ngspice: Error: unknown subckt: xn d g s b nokit_nfet*"

test extract-status {a nonzero exit status fails the run} -body {
    set folder [extract_run_folder status "ERROR: fatal error in ngspice, exit(1)\n" $extract_fixture]
    extract_refusal $folder 1
} -match glob -result "*/status/deck.spice: ngspice exited with status 1: ERROR: fatal error in ngspice*"

# gds deck at 2 um

test extract-long-fixture-values {gds/ID of the 2 um pfet fixture at three VDS} -body {
    set constants [extract_long_constants]
    list [lsort [dict keys $constants]] \
        [extract_near [dict get $constants lambda_p_l2_vds_0.25] 0.1824 0.02 1] \
        [extract_near [dict get $constants lambda_p_l2_vds_0.3] 0.1340 0.02 1] \
        [extract_near [dict get $constants lambda_p_l2_vds_3] 0.04709 0.02 1]
} -result [list [lsort [lsearch -all -inline $fcsize::extract::keys lambda_p_l2_*]] ok ok ok]

test extract-long-fixture-below {near the rail the 2 um gds/ID is below 0.6 of the committed 1 um one} -body {
    set constants [extract_long_constants]
    set tt [extract_plain_read [file join $root tests cases fcsize sky130 sky130_tt.tcl]]
    lmap vds {0.25 0.3} {
        expr {[dict get $constants lambda_p_l2_vds_$vds] < 0.6 * [dict get $tt lambda_p_vds_$vds]}
    }
} -result {1 1}

test extract-long-fixture-result {the 2 um fixture read as a finished gds run gives its 45 sweeps} -body {
    set folder [extract_run_folder fixture "" $extract_long_fixture]
    llength [fcsize::extract::result $folder 0 gds]
} -result 45

test extract-long-swapped {the output of one deck read as the other's fails at its first line} -body {
    set full [extract_run_folder fixture "" $extract_fixture]
    set long [extract_run_folder long "" $extract_long_fixture]
    list [extract_refusal $full 0 gds] [extract_refusal $long 0 full]
} -result [list \
    "[file join $extract_scratch fixture deck.spice]: sweeps.txt:1: expected 'section 0 0.098', read 'section 0 2.5'" \
    "[file join $extract_scratch long deck.spice]: sweeps.txt:1: expected 'section 0 2.5', read 'section 0 0.098'"]

foreach {file expected} {
    l2_not_number.txt      {sweeps.txt:60: '2.57645507e-l08' is not a number}
    l2_out_of_order.txt    {sweeps.txt:39: VGS 0.66 V out of order, expected 0.65 V}
    l2_wrong_bias.txt      {sweeps.txt:2: VDS of 0.1 V, not 0.098 V}
    l2_truncated.txt       {sweeps.txt ends early, after line 400}
    l2_missing_section.txt {sweeps.txt:1: expected 'section 0 0.098', read 'section 0 0.1'}
} {
    test "extract-long-garbled-$file" "a garbled gds output names its deck: $file" -body {
        set folder [extract_run_folder garbled "" [file join $extract_cases $file]]
        set message [extract_refusal $folder 0 gds]
        list [string equal $message "[file join $folder deck.spice]: $expected"] $message
    } -match glob -result {1 *}
}

foreach {name last expected} {
    no_end    {}                     {sweeps.txt ends early, after line 6930}
    after_end {end\nsection 0 0.098} {sweeps.txt:6932: text after 'end'}
} {
    test "extract-long-tail-$name" "the gds output's last line changed: $name" -body {
        set folder [extract_run_folder garbled "" [extract_long_tail $name [subst -nocommands $last]]]
        extract_refusal $folder 0 gds
    } -result "[file join $extract_scratch garbled deck.spice]: $expected"
}

# fits

test extract-fit-exact {exact square-law data gives back KP' and VT} -body {
    lassign [extract_square_law 90e-6 0.8 0.002] vgs_values id_values
    lassign [fcsize::extract::fit $vgs_values $id_values n exact] kp vt
    list [extract_near $kp 90e-6 1e-6 1] [extract_near $vt 0.8 1e-6 1]
} -result {ok ok}

test extract-fit-exact-pmos {exact data at another KP' and VT, off the sweep grid} -body {
    lassign [extract_square_law 35e-6 1.2345 0.005] vgs_values id_values
    lassign [fcsize::extract::fit $vgs_values $id_values p exact] kp vt
    list [extract_near $kp 35e-6 1e-6 1] [extract_near $vt 1.2345 1e-6 1]
} -result {ok ok}

test extract-fit-few-points {a sweep too coarse for the window fails} -body {
    lassign [extract_square_law 90e-6 0.8 0.05] vgs_values id_values
    catch {fcsize::extract::fit $vgs_values $id_values n coarse} message
    set message
} -match glob -result {coarse: * points between 4.2e-07 A and 1.67e-06 A per square, fewer than 5}

test extract-fit-no-rise {a sweep of no current fails} -body {
    set vgs_values {}
    set id_values {}
    for {set index 0} {$index <= 1500} {incr index} {
        lappend vgs_values [expr {$index * 0.002}]
        lappend id_values 0.0
    }
    catch {fcsize::extract::fit $vgs_values $id_values n flat} message
    set message
} -result {flat: ID does not rise with VGS}

# limits files

foreach {file expected} {
    no_temp.toml          {no_temp.toml:10: corner has no temp}
    garbled_temp.toml     {garbled_temp.toml:14: temp: '125C' is not a number}
    quoted_temp.toml      {quoted_temp.toml:4: temp: '"27"' is not a number}
    garbled_name.toml     {garbled_name.toml:2: name: expected a quoted word of letters, digits, - and _, read 'tt'}
    duplicate_corner.toml {duplicate_corner.toml: corner tt given twice}
    duplicate_key.toml    {duplicate_key.toml:5: corner key temp given twice}
    own_corner.toml       {own_corner.toml: corner ss_cold given twice}
    no_corner.toml        {no_corner.toml: no [[corner]] table}
} {
    test "extract-limits-$file" "a limits file with a fault: $file" -body {
        lassign [fcsize_cli extract --limits [file join $extract_cases $file] --out $extract_scratch] \
            status output message
        set message [string trim $message]
        list $status $output [string equal [string range $message end-[expr {[string length $expected] - 1}] end] $expected]
    } -result {1 {} 1}
}

test extract-limits-corners {the reader takes name, process and temp and adds ss_cold} -body {
    set path [file join $extract_cases corners.toml]
    fcsize::extract::corners [tcltest::viewFile $path] $path
} -result {{name tt process tt temp 27} {name ff_cold process ff temp -40} {name ss_cold process ss temp -40}}

test extract-limits-project {the project's limits file gives its five corners and ss_cold} -body {
    set path [file join $root signoff fcamp.limits.toml]
    lmap corner [fcsize::extract::corners [tcltest::viewFile $path] $path] {dict get $corner name}
} -result {tt ss_hot ff_cold sf_hot fs_cold ss_cold}

test extract-unknown-corner {a corner that is in neither list fails} -body {
    lassign [fcsize_cli extract --corner nocorner --out $extract_scratch] status output message
    list $status $output [string trim $message]
} -match glob -result {1 {} {fcsize: corner nocorner: not in */signoff/fcamp.limits.toml or fcsize's own (tt, ss_hot, ff_cold, sf_hot, fs_cold, ss_cold)}}

test extract-unknown-process {a process that is not a section of the kit's library fails} -body {
    lassign [fcsize_cli extract --limits [file join $extract_cases unknown_process.toml] \
        --corner tt --out $extract_scratch] status output message
    list $status $output [string trim $message]
} -match glob -result {1 {} {fcsize: corner tt: process nokit is not a section of */sky130.lib.spice}}

test extract-no-pdk {PDK_ROOT unset fails before any run} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        lassign [fcsize_cli extract --corner tt --out $extract_scratch] status output message
    } finally {
        set ::env(PDK_ROOT) $saved
    }
    list $status $output [string trim $message]
} -result {1 {} {fcsize: PDK_ROOT is not set}}

test extract-no-library {a PDK_ROOT without the combined library fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $extract_scratch nokit]
    try {
        lassign [fcsize_cli extract --corner tt --out $extract_scratch] status output message
    } finally {
        set ::env(PDK_ROOT) $saved
    }
    list $status $output [string trim $message]
} -match glob -result {1 {} {fcsize: */nokit/sky130A/libs.tech/combined/sky130.lib.spice: no such file}}

test extract-usage {an unknown option is a usage error} -body {
    lindex [fcsize_cli extract --corners tt] 0
} -result 2

# process file

test extract-keys {78 keys, each once, with suffixes as format %g writes them} -body {
    set keys $fcsize::extract::keys
    list [llength $keys] [llength [lsort -unique $keys]] [lrange $keys 0 5] \
        [lindex $keys 6] [lindex $keys 18] [lindex $keys 47] [lindex $keys 48] [lindex $keys end]
} -result {78 78 {kp_n vt_n lambda_n kp_p vt_p lambda_p} vt_n_sb_0.5 lambda_n_vds_0.1 lambda_p_vds_4 lambda_n_l2_vds_0.1 lambda_p_l2_vds_4}

test extract-write {a written file round-trips through a plain reader} -body {
    set constants [dict merge [extract_fixture_constants] [extract_long_constants]]
    dict for {key value} $constants {
        dict set constants [string map {_n _p} $key] $value
        dict set constants [string map {_p _n} $key] $value
    }
    set path [file join $extract_scratch sky130_fixture.tcl]
    fcsize::extract::write_constants $path {name fixture process tt temp 27} $constants
    set pairs [extract_plain_read $path]
    list [extract_pair_faults $pairs] [expr {[dict get $pairs kp_n] == [format %.6g [dict get $constants kp_n]]}] \
        [file exists $path.tmp[pid]]
} -result {{} 1 0}

# one real run at tt, shared by the tests below

proc extract_tt {} {
    global extract_scratch extract_tt_run
    if {![info exists extract_tt_run]} {
        set extract_tt_run [fcsize_cli extract --corner tt --out $extract_scratch]
    }
    return $extract_tt_run
}

test extract-run-tt {a run at tt writes its file and prints one line} -body {
    lassign [extract_tt] status output message
    set path [file join $extract_scratch sky130_tt.tcl]
    set lines [split [string trim $output] \n]
    list $status [llength $lines] [string match "tt *written to $path" [lindex $lines 0]] $message \
        [extract_pair_faults [extract_plain_read $path]]
} -result {0 1 1 {} {}}

test extract-run-fixture {the nfet constants of a run at tt are the fixture's} -body {
    extract_tt
    set pairs [extract_plain_read [file join $extract_scratch sky130_tt.tcl]]
    set fixture [extract_fixture_constants]
    set faults {}
    foreach key [dict keys $fixture] {
        set check [extract_near [dict get $pairs $key] [dict get $fixture $key] 1e-3 1]
        if {$check ne "ok"} {
            lappend faults "$key: $check"
        }
    }
    set faults
} -result {}

test extract-run-long-fixture {the 2 um pfet table of a run at tt is the fixture's} -body {
    extract_tt
    set pairs [extract_plain_read [file join $extract_scratch sky130_tt.tcl]]
    set faults {}
    dict for {key value} [extract_long_constants] {
        set check [extract_near [dict get $pairs $key] $value 1e-3 1]
        if {$check ne "ok"} {
            lappend faults "$key: $check"
        }
    }
    set faults
} -result {}

test extract-run-long-deck {the gds deck holds a 20 um by 2 um pfet, one thread and the 45 gds sweeps} -body {
    extract_tt
    set deck [tcltest::viewFile [file join $extract_scratch run tt_pfet_l2 deck.spice]]
    list [regexp -line {^\.lib \S+/libs.tech/combined/sky130.lib.spice tt$} $deck] \
        [regexp -line {^\.option num_threads=1$} $deck] \
        [regexp -line {^xp d g s b sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=1$} $deck] \
        [regexp -all -line {^dc vg 0.3 1.8 0.01$} $deck] [regexp -all -line {^dc vg } $deck]
} -result {1 1 1 45 45}

test extract-run-deck {the deck takes the tt section of the combined library on one thread} -body {
    extract_tt
    set deck [tcltest::viewFile [file join $extract_scratch run tt_pfet deck.spice]]
    list [regexp -line {^\.lib \S+/libs.tech/combined/sky130.lib.spice tt$} $deck] \
        [regexp -line {^\.option num_threads=1$} $deck] \
        [regexp -line {^xp d g s b sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1$} $deck]
} -result {1 1 1}

# hand check: ngspice's own operating point of each device at VT + 0.15 V, against
# the square-law gm and the fitted gds/ID
proc extract_operating_points {constants} {
    global extract_scratch extract_points
    if {[info exists extract_points]} {
        return $extract_points
    }
    set folder [file join $extract_scratch op]
    file delete -force $folder
    file mkdir $folder
    set vgs_n [expr {[dict get $constants vt_n] + 0.15}]
    set vgs_p [expr {[dict get $constants vt_p] + 0.15}]
    set lines [list "* extract hand check: both devices at VT + 0.15 V" \
        ".lib [fcsize::extract::library] tt" ".temp 27" ".option num_threads=1" \
        "xn dn gn sn 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1" \
        "vsn sn 0 0" "vgn gn sn $vgs_n" "vdn dn sn 2.5" \
        "xp dp gp sp bp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1" \
        "vbp bp 0 5" "vsp bp sp 0" "vgp sp gp $vgs_p" "vdp sp dp 2.5" ".control"]
    foreach vds {2.5 0.3 3 2.95 3.05} {
        lappend lines "alter vdn dc = $vds" "alter vdp dc = $vds" "op" "echo bias $vds"
        foreach {type instance} {n xn.msky130_fd_pr__nfet_g5v0d10v5 p xp.msky130_fd_pr__pfet_g5v0d10v5} {
            set vectors [lmap name {gm gds id isub} {string cat @m. $instance \[ $name \]}]
            lappend lines "print [join $vectors] i(vd$type)"
        }
    }
    lappend lines ".endc" ".end"
    set channel [open [file join $folder deck.spice] w]
    puts $channel [join $lines \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa"
    close $channel
    exec sh -c {cd "$1" && exec ngspice -b deck.spice > run.log 2>&1} sh $folder

    # "VDS TYPE NAME" -> value
    set points {}
    set bias {}
    foreach line [split [tcltest::viewFile [file join $folder run.log]] \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "op run: $line"
        }
        regexp {^bias (\S+)$} $line -> bias
        if {[regexp {^@m\.x([np])\.\S+\[(\w+)\] = (\S+)$} $line -> type name value]} {
            dict set points "$bias $type $name" $value
        }
        if {[regexp {^i\(vd([np])\) = (\S+)$} $line -> type value]} {
            dict set points "$bias $type terminal" [expr {-$value}]
        }
    }
    set extract_points $points
}

test extract-hand-check {square-law gm and fitted gds/ID against the operating points at tt} -body {
    extract_tt
    set constants [extract_plain_read [file join $extract_scratch sky130_tt.tcl]]
    set points [extract_operating_points $constants]
    set ratio [expr {$fcsize::extract::width / $fcsize::extract::length}]
    set checks {}
    foreach type {n p} {
        set id [dict get $points "2.5 $type id"]
        set gm [expr {sqrt(2.0 * [dict get $constants kp_$type] * $ratio * $id)}]
        lappend checks "gm $type [extract_near $gm [dict get $points "2.5 $type gm"] 0.05 1]"
        foreach vds {0.3 3} {
            set op [expr {[dict get $points "$vds $type gds"] / [dict get $points "$vds $type id"]}]
            set fit [dict get $constants lambda_${type}_vds_$vds]
            lappend checks "gds/ID $type $vds [extract_near $fit $op 0.15 1]"
        }
    }
    set checks
} -result {{gm n ok} {gds/ID n 0.3 ok} {gds/ID n 3 ok} {gm p ok} {gds/ID p 0.3 ok} {gds/ID p 3 ok}}

# the op's gds leaves out the slope of the substrate current, which the terminal
# derivative holds; at 3 V that is about a tenth of the nmos gds, and adding the
# slope of the op's isub from 2.95 V to 3.05 V brings the two together
test extract-hand-check-substrate {nmos gds/ID at 3 V with the substrate current's slope added} -body {
    extract_tt
    set constants [extract_plain_read [file join $extract_scratch sky130_tt.tcl]]
    set points [extract_operating_points $constants]
    set slope [expr {([dict get $points "3.05 n isub"] - [dict get $points "2.95 n isub"]) / 0.1}]
    set gds [expr {[dict get $points "3 n gds"] + $slope}]
    set op [expr {$gds / [dict get $points "3 n terminal"]}]
    extract_near [dict get $constants lambda_n_vds_3] $op 0.02 1
} -result ok

file delete -force [file join $extract_scratch garbled] [file join $extract_scratch fixture] \
    [file join $extract_scratch long] [file join $extract_scratch no_end.txt] \
    [file join $extract_scratch after_end.txt]
cleanupTests
