namespace eval fcsize::extract {
    # device size in metres
    variable width 10e-6
    variable length 1e-6
    variable supply 5.0

    # the gds deck repeats the gds sections on a longer device of the same W/L, so at
    # the same density per square
    variable long_length 2e-6

    # fit windows as drain current per square, ID / (W/L), in amperes: the densities at
    # which the tt constants put the overdrive at 0.1 V and 0.2 V, and gds/ID at 0.15 V.
    # ibias and the sizes hold each device at its density over the corners, so a window
    # of overdrive would slide to far lower densities at 125 C
    variable window {n {0.42e-6 1.67e-6} p {0.18e-6 0.72e-6}}
    variable lambda_density {n 0.94e-6 p 0.41e-6}
    variable points_min 5
    variable samples 101

    variable vds_fit 2.5
    variable vsb_points {0.5 1 1.5 2 2.5 3}
    variable vds_points {0.1 0.15 0.2 0.25 0.3 0.4 0.5 0.6 0.8 1 1.5 2 2.5 3 4}
    variable lambda_vds 3

    # gate sweeps, start, stop and step in volts
    variable fit_sweep {0 3 0.002}
    variable gds_sweep {0.3 1.8 0.01}

    # half step of the gds difference
    variable vds_delta 0.002

    # fcsize's own corner, for step 6
    variable own_corners {{name ss_cold process ss temp -40}}

    variable models {nfet sky130_fd_pr__nfet_g5v0d10v5 pfet sky130_fd_pr__pfet_g5v0d10v5}

    # process file keys, in order
    variable keys {kp_n vt_n lambda_n kp_p vt_p lambda_p}
    foreach type {n p} {
        foreach vsb $vsb_points {
            lappend keys vt_${type}_sb_[format %g $vsb]
        }
    }
    foreach type {n p} {
        foreach vds $vds_points {
            lappend keys lambda_${type}_vds_[format %g $vds]
        }
    }
    foreach type {n p} {
        foreach vds $vds_points {
            lappend keys lambda_${type}_l[format %g [expr {$long_length * 1e6}]]_vds_[format %g $vds]
        }
    }
    unset type vsb vds
}

# command line

proc fcsize::extract::command {arguments} {
    variable keys
    set top [file dirname $fcsize::home]
    set options [list \
        {corner.arg "" "one corner by name; every corner without it"} \
        [list limits.arg [file join $top signoff fcamp.limits.toml] "limits file with the corners"] \
        [list out.arg [file join $top build process] "folder for the process files"]]
    if {[catch {cmdline::getoptions arguments $options "extract"} values]} {
        fcsize::usage_error $values
    }
    if {[llength $arguments]} {
        fcsize::usage_error "fcsize extract: unexpected [lindex $arguments 0]\n$fcsize::usage"
    }

    set limits [dict get $values limits]
    set corners [corners [fcsize::read_text $limits] $limits]
    set name [dict get $values corner]
    if {$name ne ""} {
        set chosen {}
        foreach corner $corners {
            if {[dict get $corner name] eq $name} {
                lappend chosen $corner
            }
        }
        if {![llength $chosen]} {
            set names [lmap corner $corners {dict get $corner name}]
            fcsize::fail "corner $name: not in $limits or fcsize's own ([join $names {, }])"
        }
        set corners $chosen
    }

    set library [library]
    set sections [library_sections $library]
    foreach corner $corners {
        if {[dict get $corner process] ni $sections} {
            fcsize::fail "corner [dict get $corner name]: process [dict get $corner process]\
                is not a section of $library"
        }
    }

    set folder [file normalize [dict get $values out]]
    foreach corner $corners {
        set path [extract_corner $corner $library $folder]
        set constants [fcsize::parse_pairs [fcsize::read_text $path] $path $keys set]
        puts [format "%-8s kp_n %.4g  vt_n %.4g  kp_p %.4g  vt_p %.4g  written to %s" \
            [dict get $corner name] [dict get $constants kp_n] [dict get $constants vt_n] \
            [dict get $constants kp_p] [dict get $constants vt_p] $path]
    }
}

# corners of a limits file

# name, process and temp of every [[corner]] table, then fcsize's own corners
proc fcsize::extract::corners {text source} {
    variable own_corners
    set corners {}
    set corner {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {[dict size $corner]} {
                lappend corners [corner_done $corner $source]
                set corner {}
            }
            if {[regexp {^\[\[\s*corner\s*\]\]\s*(#.*)?$} $line]} {
                set corner [dict create line $number]
            }
            continue
        }
        if {![dict size $corner]} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key value]} {
            fcsize::fail "$source:$number: expected 'key = value' in a corner, read '$line'"
        }
        if {$key ni {name process temp}} {
            continue
        }
        if {[dict exists $corner $key]} {
            fcsize::fail "$source:$number: corner key $key given twice"
        }
        dict set corner $key [corner_value $key $value "$source:$number"]
    }
    if {[dict size $corner]} {
        lappend corners [corner_done $corner $source]
    }

    if {![llength $corners]} {
        fcsize::fail "$source: no \[\[corner\]\] table"
    }
    set corners [concat $corners $own_corners]
    set names {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {$name in $names} {
            fcsize::fail "$source: corner $name given twice"
        }
        lappend names $name
    }
    return $corners
}

# names become file names and processes become library sections, so both are plain words
proc fcsize::extract::corner_value {key value where} {
    set value [string trim [regsub {\s+#[^"]*$} $value {}]]
    if {$key eq "temp"} {
        if {![fcsize::is_number $value] || ![fcsize::finite $value]} {
            fcsize::fail "$where: temp: '$value' is not a number"
        }
        scan $value %g temp
        return [format %.10g $temp]
    }
    if {![regexp {^"([A-Za-z0-9_-]+)"$} $value -> word]} {
        fcsize::fail "$where: $key: expected a quoted word of letters, digits, - and _, read '$value'"
    }
    return $word
}

proc fcsize::extract::corner_done {corner source} {
    foreach key {name process temp} {
        if {![dict exists $corner $key]} {
            fcsize::fail "$source:[dict get $corner line]: corner has no $key"
        }
    }
    dict remove $corner line
}

# kit library

proc fcsize::extract::library {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fcsize::fail "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        fcsize::fail "$library: no such file"
    }
    return $library
}

proc fcsize::extract::library_sections {library} {
    set sections {}
    foreach {match name} [regexp -all -inline -line {^\.lib\s+(\S+)\s*$} [fcsize::read_text $library]] {
        lappend sections $name
    }
    return $sections
}

# decks

proc fcsize::extract::points {sweep} {
    lassign $sweep start stop step
    expr {int(round(($stop - $start) / $step)) + 1}
}

# every gate sweep of a deck as {vsb vds sweep}, in the order run: the fit sections
# and then the gds sections for the full deck, the gds sections alone for the gds deck
proc fcsize::extract::sections {{kind full}} {
    variable vds_fit
    variable vsb_points
    variable vds_points
    variable fit_sweep
    variable gds_sweep
    variable vds_delta
    set sections {}
    if {$kind eq "full"} {
        foreach vsb [concat 0 $vsb_points] {
            lappend sections [list [format %g $vsb] [format %g $vds_fit] $fit_sweep]
        }
    } elseif {$kind ne "gds"} {
        error "unknown deck kind $kind"
    }
    foreach vds $vds_points {
        foreach side {-1 0 1} {
            set drain [format %g [expr {$vds + $side * $vds_delta}]]
            lappend sections [list 0 $drain $gds_sweep]
        }
    }
    return $sections
}

# sources stack from the bulk in the direction of conduction, so every swept
# value is a magnitude for either type and -i(vd) is the drain current
proc fcsize::extract::deck {corner device library {kind full}} {
    variable models
    variable width
    variable length
    variable long_length
    variable supply
    set name [dict get $corner name]
    set process [dict get $corner process]
    set temp [dict get $corner temp]
    set model [dict get $models $device]
    set w [format %g [expr {$width * 1e6}]]
    set l [format %g [expr {$length * 1e6}]]
    set title "* fcsize extract: $model at corner $name, $process, $temp C"
    if {$kind eq "gds"} {
        set w [format %g [expr {$long_length * $width / $length * 1e6}]]
        set l [format %g [expr {$long_length * 1e6}]]
        append title ", gds sections at L = $l um"
    }

    set lines [list $title]
    lappend lines ".lib $library $process" ".temp $temp" ".option num_threads=1" ""
    if {$device eq "nfet"} {
        lappend lines "xn d g s b $model w=$w l=$l nf=1" \
            "vb b 0 0" "vs s b 0" "vg g s 0" "vd d s 0"
        set vsb v(s,b)
        set vds v(d,s)
    } else {
        lappend lines "xp d g s b $model w=$w l=$l nf=1" \
            "vb b 0 $supply" "vs b s 0" "vg s g 0" "vd s d 0"
        set vsb v(b,s)
        set vds v(s,d)
    }

    lappend lines "" ".control" "set wr_singlescale" "set wr_vecnames" "set appendwrite"
    set redirect >
    foreach section [sections $kind] {
        lassign $section source drain sweep
        lappend lines "alter vs dc = $source" "alter vd dc = $drain" "dc vg $sweep" \
            "let vsb = $vsb" "let vds = $vds" "let id = -i(vd)" \
            "let vsb_low = vecmin(vsb)" "let vsb_high = vecmax(vsb)" \
            "let vds_low = vecmin(vds)" "let vds_high = vecmax(vds)" \
            "echo section $source $drain $redirect sweeps.txt" \
            "echo bias \$&vsb_low \$&vsb_high \$&vds_low \$&vds_high >> sweeps.txt" \
            "wrdata sweeps.txt id"
        set redirect >>
    }
    lappend lines "echo end >> sweeps.txt" ".endc" ".end"
    return [join $lines \n]\n
}

# runs

proc fcsize::extract::prepare {folder deck} {
    make_folder $folder
    file delete [file join $folder sweeps.txt] [file join $folder run.log]
    fcsize::replace_file [file join $folder deck.spice] $deck
    # signoff reads the kit in hs compatibility mode, so the fits do too
    fcsize::replace_file [file join $folder .spiceinit] "set ngbehavior=hsa\n"
}

proc fcsize::extract::start {folder} {
    open |[list sh -c {cd "$1" && exec ngspice -b deck.spice > run.log 2>&1 < /dev/null} sh $folder] r
}

proc fcsize::extract::make_folder {folder} {
    if {[catch {file mkdir $folder}]} {
        fcsize::fail "$folder: cannot be made"
    }
}

# exit status of a started run
proc fcsize::extract::wait {channel} {
    read $channel
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [lindex $code 2]
        }
        return -1
    }
    return 0
}

# the sweeps of a finished run, or a failure that names its deck
proc fcsize::extract::result {folder status {kind full}} {
    set deck [file join $folder deck.spice]
    set log [file join $folder run.log]
    set text {}
    if {[file isfile $log]} {
        set text [fcsize::read_text $log]
    }
    set errors [regexp -all -inline -line -nocase {^\s*error.*$} $text]
    if {$status != 0} {
        set reason [lindex $errors 0]
        if {$reason eq ""} {
            set reason [lindex [split [string trim $text] \n] end]
        }
        if {$reason ne ""} {
            set reason ": [string trim $reason]"
        }
        fcsize::fail "$deck: ngspice exited with status $status$reason (log in $log)"
    }
    if {[llength $errors]} {
        fcsize::fail "$deck: ngspice: [string trim [lindex $errors 0]] (log in $log)"
    }
    set output [file join $folder sweeps.txt]
    if {![file isfile $output]} {
        fcsize::fail "$deck: ngspice wrote no sweeps.txt (log in $log)"
    }
    parse_sweeps [fcsize::read_text $output] $deck $kind
}

# ngspice output

# every section of sweeps.txt as {vgs id}, each held to its bias, its point count
# and its place on the gate sweep
proc fcsize::extract::parse_sweeps {text deck {kind full}} {
    set lines [split [string trimright $text \n] \n]
    set number 0
    set sweeps {}
    foreach section [sections $kind] {
        lassign $section vsb vds sweep
        lassign $sweep start stop step
        set line [output_line $lines $number $deck]
        incr number
        if {$line ne "section $vsb $vds"} {
            fcsize::fail "$deck: sweeps.txt:$number: expected 'section $vsb $vds', read '$line'"
        }

        set line [output_line $lines $number $deck]
        incr number
        set words [split $line]
        if {[llength $words] != 5 || [lindex $words 0] ne "bias"} {
            fcsize::fail "$deck: sweeps.txt:$number: expected 'bias' and 4 numbers, read '$line'"
        }
        foreach word [lrange $words 1 end] {
            number_word $word $deck $number
        }
        lassign $words - vsb_low vsb_high vds_low vds_high
        foreach value [list $vsb_low $vsb_high] {
            if {abs($value - $vsb) > 1e-4} {
                fcsize::fail "$deck: sweeps.txt:$number: VSB of [format %g $value] V, not $vsb V"
            }
        }
        foreach value [list $vds_low $vds_high] {
            if {abs($value - $vds) > 1e-4} {
                fcsize::fail "$deck: sweeps.txt:$number: VDS of [format %g $value] V, not $vds V"
            }
        }

        set line [output_line $lines $number $deck]
        incr number
        if {$line ne "v-sweep id"} {
            fcsize::fail "$deck: sweeps.txt:$number: expected the heading 'v-sweep id', read '$line'"
        }
        set vgs_values {}
        set id_values {}
        for {set index 0} {$index < [points $sweep]} {incr index} {
            set line [output_line $lines $number $deck]
            incr number
            set words [split $line]
            if {[llength $words] != 2} {
                fcsize::fail "$deck: sweeps.txt:$number: expected VGS and ID, read '$line'"
            }
            lassign $words vgs id
            number_word $vgs $deck $number
            number_word $id $deck $number
            set expected [expr {$start + $index * $step}]
            if {abs($vgs - $expected) > 1e-3 * $step} {
                fcsize::fail "$deck: sweeps.txt:$number: VGS [format %g $vgs] V out of order,\
                    expected [format %g $expected] V"
            }
            lappend vgs_values [expr {double($vgs)}]
            lappend id_values [expr {double($id)}]
        }
        lappend sweeps [list $vgs_values $id_values]
    }

    set line [output_line $lines $number $deck]
    incr number
    if {$line ne "end"} {
        fcsize::fail "$deck: sweeps.txt:$number: expected 'end' after the last section, read '$line'"
    }
    if {$number < [llength $lines]} {
        fcsize::fail "$deck: sweeps.txt:[incr number]: text after 'end'"
    }
    return $sweeps
}

proc fcsize::extract::number_word {word deck number} {
    if {![fcsize::is_number $word] || ![fcsize::finite $word]} {
        fcsize::fail "$deck: sweeps.txt:$number: '$word' is not a number"
    }
}

# one line with its spaces collapsed, failing past the end
proc fcsize::extract::output_line {lines index deck} {
    if {$index >= [llength $lines]} {
        fcsize::fail "$deck: sweeps.txt ends early, after line $index"
    }
    regsub -all {\s+} [string trim [lindex $lines $index]] { }
}

# fits

# gate voltage at which the drain current first reaches a value, linear in sqrt(ID)
proc fcsize::extract::gate_at {vgs_values id_values current what} {
    set previous {}
    foreach vgs $vgs_values id $id_values {
        if {$previous ne "" && $id >= $current} {
            lassign $previous vgs_before id_before
            set low [expr {sqrt(max($id_before, 0.0))}]
            set high [expr {sqrt($id)}]
            return [expr {$vgs_before + ($vgs - $vgs_before) * (sqrt($current) - $low) / ($high - $low)}]
        }
        set previous [list $vgs $id]
    }
    fcsize::fail [format "%s: ID never reaches %g A" $what $current]
}

# KP' and VT of one gate sweep: least squares of sqrt(ID) on VGS between the gate
# voltages of the window's two densities, sampled at evenly spaced points
proc fcsize::extract::fit {vgs_values id_values type what} {
    variable window
    variable points_min
    variable samples
    variable width
    variable length
    set squares [expr {$width / $length}]

    set rise 0
    foreach id $id_values {
        if {$id > 0} {
            set rise 1
            break
        }
    }
    if {!$rise} {
        fcsize::fail "$what: ID does not rise with VGS"
    }
    lassign [dict get $window $type] low high
    set first [gate_at $vgs_values $id_values [expr {$low * $squares}] $what]
    set last [gate_at $vgs_values $id_values [expr {$high * $squares}] $what]

    set inside 0
    foreach vgs $vgs_values {
        if {$vgs >= $first && $vgs <= $last} {
            incr inside
        }
    }
    if {$inside < $points_min} {
        fcsize::fail [format "%s: %d points between %g A and %g A per square, fewer than %d" \
            $what $inside $low $high $points_min]
    }

    set count [llength $vgs_values]
    set start [lindex $vgs_values 0]
    set step [expr {([lindex $vgs_values end] - $start) / ($count - 1)}]
    set xs {}
    set ys {}
    for {set sample 0} {$sample < $samples} {incr sample} {
        set x [expr {$first + ($last - $first) * $sample / ($samples - 1.0)}]
        set below [expr {min(max(int(floor(($x - $start) / $step)), 0), $count - 2)}]
        set roots {}
        foreach index [list $below [expr {$below + 1}]] {
            lappend roots [expr {sqrt(max([lindex $id_values $index], 0.0))}]
        }
        set share [expr {($x - [lindex $vgs_values $below]) / $step}]
        lappend xs $x
        lappend ys [expr {[lindex $roots 0] + $share * ([lindex $roots 1] - [lindex $roots 0])}]
    }

    set x_mean [expr {[tcl::mathop::+ {*}$xs] / $samples}]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / $samples}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $x_mean) ** 2}]
        set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
    }
    set slope [expr {$sxy / $sxx}]
    if {!($slope > 0)} {
        fcsize::fail "$what: sqrt(ID) does not rise with VGS in the window"
    }
    list [expr {2.0 * $slope ** 2 / $squares}] [expr {$x_mean - $y_mean / $slope}]
}

# ID at a gate voltage, quadratic through the three nearest points
proc fcsize::extract::interpolate {vgs_values id_values vgs what} {
    set count [llength $vgs_values]
    set first [lindex $vgs_values 0]
    set last [lindex $vgs_values end]
    if {$vgs < $first || $vgs > $last} {
        fcsize::fail [format "%s: VGS %.4g V is outside the sweep, %g V to %g V" $what $vgs $first $last]
    }
    set step [expr {($last - $first) / ($count - 1)}]
    set middle [expr {min(max(int(round(($vgs - $first) / $step)), 1), $count - 2)}]
    set result 0.0
    foreach index [list [expr {$middle - 1}] $middle [expr {$middle + 1}]] {
        set term [lindex $id_values $index]
        foreach other [list [expr {$middle - 1}] $middle [expr {$middle + 1}]] {
            if {$other != $index} {
                set term [expr {$term * ($vgs - [lindex $vgs_values $other]) \
                    / ([lindex $vgs_values $index] - [lindex $vgs_values $other])}]
            }
        }
        set result [expr {$result + $term}]
    }
    return $result
}

# every constant of one device type from the sweeps of its deck
proc fcsize::extract::constants {sweeps type deck} {
    variable vsb_points
    variable lambda_vds
    variable lambda_density
    variable width
    variable length
    set constants [dict create]

    lassign [lindex $sweeps 0] vgs_values id_values
    lassign [fit $vgs_values $id_values $type "$deck: VSB 0 V"] kp vt
    dict set constants kp_$type $kp
    dict set constants vt_$type $vt

    # body effect
    set index 1
    foreach vsb $vsb_points {
        lassign [lindex $sweeps $index] vgs_values id_values
        set vt_sb [lindex [fit $vgs_values $id_values $type "$deck: VSB $vsb V"] 1]
        dict set constants vt_${type}_sb_[format %g $vsb] $vt_sb
        incr index
    }

    # gds at the gate voltage that gives the middle density at VDS = 2.5 V
    lassign [lindex $sweeps 0] vgs_values id_values
    set vgs [gate_at $vgs_values $id_values \
        [expr {[dict get $lambda_density $type] * $width / $length}] "$deck: VSB 0 V"]
    set table [gds_table [lrange $sweeps $index end] $vgs lambda_$type $deck]
    dict set constants lambda_$type [dict get $table lambda_${type}_vds_[format %g $lambda_vds]]
    dict merge $constants $table
}

# the gds/ID table of one device type from the sweeps of its gds deck. The gate
# voltage comes from the middle sweep at VDS = 2.5 V, which on the 1 um decks of
# every corner lands within 40 uV of the 2 mV fit sweep's
proc fcsize::extract::long_constants {sweeps type deck} {
    variable vds_points
    variable vds_fit
    variable lambda_density
    variable width
    variable length
    variable long_length
    set middle [expr {3 * [lsearch -exact $vds_points [format %g $vds_fit]] + 1}]
    lassign [lindex $sweeps $middle] vgs_values id_values
    set vgs [gate_at $vgs_values $id_values \
        [expr {[dict get $lambda_density $type] * $width / $length}] "$deck: VDS $vds_fit V"]
    gds_table $sweeps $vgs lambda_${type}_l[format %g [expr {$long_length * 1e6}]] $deck
}

# gds is the central difference of the terminal drain current over 2 vds_delta,
# so it holds the substrate current, interpolated on every gate sweep at vgs
proc fcsize::extract::gds_table {sweeps vgs prefix deck} {
    variable vds_points
    variable vds_delta
    set table [dict create]
    set index 0
    foreach vds $vds_points {
        set currents {}
        foreach side {-1 0 1} {
            lassign [lindex $sweeps $index] vgs_values id_values
            lappend currents [interpolate $vgs_values $id_values $vgs "$deck: VDS $vds V"]
            incr index
        }
        lassign $currents below id above
        set lambda [expr {($above - $below) / (2.0 * $vds_delta) / $id}]
        if {![fcsize::finite $lambda] || $lambda <= 0} {
            fcsize::fail "$deck: VDS $vds V: gds/ID of [format %g $lambda] /V is not above zero"
        }
        dict set table ${prefix}_vds_[format %g $vds] $lambda
    }
    return $table
}

# process file

proc fcsize::extract::write_constants {path corner constants} {
    variable keys
    variable window
    variable width
    variable length
    variable long_length
    variable lambda_vds
    set lines [list \
        "# square-law constants of the sky130 5 V devices at corner [dict get $corner name]\
            (process [dict get $corner process], [dict get $corner temp] C)" \
        [format "# W = %g um and L = %g um, fitted over %g to %g uA per square (nmos) and %g to %g (pmos)" \
            [expr {$width * 1e6}] [expr {$length * 1e6}] \
            {*}[lmap value [concat [dict get $window n] [dict get $window p]] {expr {$value * 1e6}}]] \
        [format "# lambda_n_l%g_vds_X and lambda_p_l%g_vds_X from W = %g um and L = %g um at the same densities" \
            {*}[lmap value [list $long_length $long_length [expr {$long_length * $width / $length}] $long_length] \
                {expr {$value * 1e6}}]] \
        "# SI units, with vt_p as a magnitude and lambda_n and lambda_p as gds/ID at $lambda_vds V" \
        "# written by fcsize extract"]
    foreach key $keys {
        if {![dict exists $constants $key]} {
            fcsize::fail "$path: no value for $key"
        }
        lappend lines [format "set %-17s %.6g" $key [dict get $constants $key]]
    }
    make_folder [file dirname $path]
    fcsize::replace_file $path [join $lines \n]\n
}

# the full and the gds deck of both device types run side by side, each in its own folder
proc fcsize::extract::extract_corner {corner library folder} {
    variable long_length
    set name [dict get $corner name]
    set suffix _l[format %g [expr {$long_length * 1e6}]]
    set runs {}
    foreach device {nfet pfet} {
        foreach {kind tail} [list full {} gds $suffix] {
            set run [file join $folder run ${name}_$device$tail]
            prepare $run [deck $corner $device $library $kind]
            lappend runs [list $device $kind $run]
        }
    }
    set channels {}
    foreach run $runs {
        lappend channels [start [lindex $run 2]]
    }
    set statuses [lmap channel $channels {wait $channel}]
    set constants [dict create]
    foreach run $runs status $statuses {
        lassign $run device kind run_folder
        set sweeps [result $run_folder $status $kind]
        set type [string index $device 0]
        set deck [file join $run_folder deck.spice]
        if {$kind eq "full"} {
            set constants [dict merge $constants [constants $sweeps $type $deck]]
        } else {
            set constants [dict merge $constants [long_constants $sweeps $type $deck]]
        }
    }
    set path [file join $folder sky130_$name.tcl]
    write_constants $path $corner $constants
    return $path
}
