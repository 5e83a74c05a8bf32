namespace eval lay {
    # all geometry is kept in magic internal units, 200 to the micron
    variable scale 200

    # routing
    variable track_pitch 140
    variable track_width 72
    variable channel_gap 90
    variable row_gap 100
    variable stub_width 46
    variable trunk_width 100
    variable rail_width 200
    variable trunk_space 70
    variable island_gap 72
    variable tap_gap 80
    variable tap_width 82
    variable tap_span 4400

    # rings and wells
    variable ring_width 82
    variable ring_metal 80
    variable ring_clear 200
    variable well_overlap 66
    variable well_gap 260
    variable margin 100

    variable fingers
    variable devices
    variable rows {}
    variable nets
    variable trunks {}
    variable regions {}
    variable pairs {}
}

proc lay::um {value} {
    variable scale
    return [expr {round($value * $scale)}]
}

proc lay::rect {layer x1 y1 x2 y2} {
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    paint $layer
}

proc lay::via1 {x y} {
    box values [expr {$x - 26}]i [expr {$y - 26}]i [expr {$x + 26}]i [expr {$y + 26}]i
    sky130::via1_draw
}

proc lay::via2 {x y} {
    box values [expr {$x - 28}]i [expr {$y - 28}]i [expr {$x + 28}]i [expr {$y + 28}]i
    sky130::via2_draw
}

proc lay::value {text} {
    set text [string tolower $text]
    if {[regexp {^([-+0-9.e]+)u$} $text -> number]} {
        return $number
    }
    if {$text < 1e-3} {
        return [expr {$text * 1e6}]
    }
    return $text
}

# netlist

proc lay::read_netlist {path cell} {
    variable devices
    set chan [open $path]
    set text [read $chan]
    close $chan
    regsub -all {\n\+} $text { } text

    set devices [dict create]
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* $first]} {
            continue
        }
        lassign $words name drain gate source bulk model
        switch -glob -- $model {
            *nfet_g5v0d10v5 {set type n}
            *pfet_g5v0d10v5 {set type p}
            default {error "$name: $model is not a 5 V device of the kit"}
        }
        set params [dict create nf 1 m 1]
        foreach word [lrange $words 6 end] {
            if {[regexp {^([A-Za-z]+)=(\S+)$} $word -> key number]} {
                dict set params [string tolower $key] $number
            }
        }
        foreach key {w l} {
            if {![dict exists $params $key]} {
                error "$name: no $key in the netlist"
            }
        }
        set nf [dict get $params nf]
        set count [expr {$nf * [dict get $params m]}]
        set width [expr {double([value [dict get $params w]]) / $nf}]
        dict set devices [string range $name 1 end] [dict create \
            type $type d $drain g $gate s $source b $bulk \
            w [format %.3f $width] l [format %.3f [value [dict get $params l]]] \
            count $count]
    }
    if {[dict size $devices] == 0} {
        error "no devices of $cell in $path"
    }
    return $devices
}

# finger cells

proc lay::finger {type w l} {
    variable fingers
    set key $type/$w/$l
    if {[info exists fingers($key)]} {
        return $fingers($key)
    }
    if {$type eq "n"} {
        set generator sky130::sky130_fd_pr__nfet_g5v0d10v5
        lassign {mvnfet mvndiff} gatetype difftype
    } else {
        set generator sky130::sky130_fd_pr__pfet_g5v0d10v5
        lassign {mvpfet mvpdiff} gatetype difftype
    }
    set top [cellname list self]
    box values 0 0 0 0
    magic::gencell $generator scratch w $w l $l nf 1 m 1 guard 0 topc 0 botc 1
    set def [instance list celldef scratch]
    delete
    select clear

    # measure the gate, its contact and the diffusion around it
    load $def
    box values -100000i -100000i 100000i 100000i
    select area $gatetype
    set gate [select bbox]
    select clear
    select area pc
    set contact [select bbox]
    select clear
    select area $difftype
    set diffusion [select bbox]
    select clear
    load $top

    lassign $gate gx1 gy1 gx2 gy2
    set length [expr {$gx2 - $gx1}]
    set info [dict create def $def type $type w $w l $l \
        gx [expr {($gx1 + $gx2) / 2}] gy $gy1 height [expr {$gy2 - $gy1}] \
        length $length ext [expr {[lindex $diffusion 2] - $gx2}] \
        pad [expr {$gy1 - [lindex $contact 1] + 6}]]
    set fingers($key) $info
    return $info
}

# groups
#
# A group is a list of items. NAME places every finger of a device not yet
# placed and NAME/2 half of them. A+B interdigitates two matched devices in
# the pattern ABBA, which is common-centroid for an even finger count, and
# A+B/2 does so with half of their fingers. Neighbouring fingers share a
# diffusion column wherever their nets allow it.

proc lay::expand {spec} {
    variable devices
    variable left
    set sequence {}
    foreach item $spec {
        if {[regexp {^(\w+)\+(\w+)(?:/(\d+))?$} $item -> first second part]} {
            set count [dict get $left $first]
            if {$count != [dict get $left $second]} {
                error "$first and $second have different finger counts"
            }
            if {$part ne ""} {
                set count [expr {$count / $part}]
            }
            for {set index 0} {$index < 2 * $count} {incr index} {
                if {$index % 4 == 0 || $index % 4 == 3} {
                    lappend sequence $first
                } else {
                    lappend sequence $second
                }
            }
            dict incr left $first -$count
            dict incr left $second -$count
        } elseif {[regexp {^(\w+)/(\d+)$} $item -> name part]} {
            set count [expr {[dict get $left $name] / $part}]
            lappend sequence {*}[lrepeat $count $name]
            dict incr left $name -$count
        } else {
            lappend sequence {*}[lrepeat [dict get $left $item] $item]
            dict set left $item 0
        }
    }
    return $sequence
}

proc lay::chain {sequence start column} {
    variable devices
    set first [lindex $sequence $start]
    set w [dict get $devices $first w]
    set l [dict get $devices $first l]
    set columns [list $column]
    for {set index $start} {$index < [llength $sequence]} {incr index} {
        set name [lindex $sequence $index]
        if {$index > $start && ([string match dummy* $first] || [string match dummy* $name])} {
            break
        }
        if {[dict get $devices $name w] != $w || [dict get $devices $name l] != $l} {
            break
        }
        set drain [dict get $devices $name d]
        set source [dict get $devices $name s]
        if {$column eq $drain} {
            set column $source
        } elseif {$column eq $source} {
            set column $drain
        } else {
            break
        }
        lappend columns $column
    }
    return $columns
}

proc lay::islands {sequence} {
    variable devices
    set islands {}
    set start 0
    while {$start < [llength $sequence]} {
        set name [lindex $sequence $start]
        set best {}
        foreach column [list [dict get $devices $name s] [dict get $devices $name d]] {
            set columns [chain $sequence $start $column]
            if {[llength $columns] > [llength $best]} {
                set best $columns
            }
        }
        set count [expr {[llength $best] - 1}]
        lappend islands [list [lrange $sequence $start [expr {$start + $count - 1}]] $best]
        incr start $count
    }
    return $islands
}

proc lay::dummy {name type w l rail} {
    variable devices
    dict set devices $name [dict create type $type d $rail g $rail s $rail b $rail \
        w $w l $l count 1]
    return $name
}

proc lay::group {name type spec ends} {
    variable devices
    variable tap_span
    set rail [expr {$type eq "n" ? "vss" : "vdd"}]

    set sequence [expand $spec]
    foreach device $sequence {
        if {[dict get $devices $device type] ne $type} {
            error "$device does not belong in the $type row $name"
        }
    }

    # tap columns keep every diffusion within the latch-up distance of a
    # tap, placed at fractions of the group so that a symmetric pattern stays so
    set span 0
    foreach device $sequence {
        incr span [expr {[um [dict get $devices $device l]] + 58}]
    }
    set parts [expr {int(ceil(double($span) / $tap_span))}]
    set count [llength $sequence]
    for {set part $parts} {$part > 1} {incr part -1} {
        set at [expr {round(double($count) * ($part - 1) / $parts)}]
        set sequence [linsert $sequence $at tap]
    }

    # dummies at the ends of the row and around every matched group
    set first [lindex $sequence 0]
    set last [lindex $sequence end]
    lassign $ends left right
    if {$left || [string match *+* $spec]} {
        set sequence [linsert $sequence 0 \
            [dummy dummy_${name}_l $type [dict get $devices $first w] [dict get $devices $first l] $rail]]
    }
    if {$right || [string match *+* $spec]} {
        lappend sequence \
            [dummy dummy_${name}_r $type [dict get $devices $last w] [dict get $devices $last l] $rail]
    }
    return $sequence
}

# A row is a list of groups separated by |. The groups share the gate
# channel below the row, and each has its own channel above its devices,
# stacked so that no two channels of the row share a height.
proc lay::row {name type spec} {
    variable devices
    variable rows
    variable island_gap
    variable tap_gap
    variable tap_width
    variable channel_gap
    variable track_pitch
    set rail [expr {$type eq "n" ? "vss" : "vdd"}]

    set groups {}
    set current {}
    foreach item [concat $spec |] {
        if {$item eq "|"} {
            lappend groups $current
            set current {}
        } else {
            lappend current $item
        }
    }

    # every run of fingers between taps, with its group and its height
    set runs {}
    set heights {}
    set index 0
    foreach spec $groups {
        set ends [list [expr {$index == 0}] [expr {$index == [llength $groups] - 1}]]
        set sequence [group $type$name$index $type $spec $ends]
        set height 0
        foreach device $sequence {
            if {$device ne "tap"} {
                set height [expr {max($height, [um [dict get $devices $device w]])}]
            }
        }
        lappend heights $height
        set run {}
        foreach item $sequence {
            if {$item eq "tap"} {
                lappend runs [list $index $run]
                set run {}
            } else {
                lappend run $item
            }
        }
        lappend runs [list $index $run]
        incr index
    }

    # place from left to right, diffusion bottoms on y = 0, with a tap
    # column before every run and after the last
    set x [expr {$island_gap - $tap_gap}]
    set placed {}
    set columns {}
    set gates {}
    set taps {}
    set drop 0
    set previous 0
    foreach entry [concat $runs [list [list end {}]]] {
        lassign $entry index run
        if {$index eq "end"} {
            set index $previous
        }
        set owner $index
        if {[lindex $heights $previous] > [lindex $heights $index]} {
            set owner $previous
        }
        set tap [expr {$x - $island_gap + $tap_gap}]
        set height [lindex $heights $owner]
        lappend taps [list $tap $height]
        lappend columns [list [expr {$tap + $tap_width / 2}] $height $rail $owner]
        set x [expr {$tap + $tap_width + $tap_gap}]
        set previous $index
        if {$run eq {}} {
            continue
        }
        foreach island [islands $run] {
            lassign $island members nets
            set sample [lindex $members 0]
            set cell [finger $type [dict get $devices $sample w] [dict get $devices $sample l]]
            set length [dict get $cell length]
            set ext [dict get $cell ext]
            set pitch [expr {$length + $ext}]
            set center [expr {$x + $ext + $length / 2}]
            set column [expr {$x + $ext / 2}]
            foreach net $nets {
                lappend columns [list $column [dict get $cell height] $net $index]
                incr column $pitch
            }
            foreach member $members {
                lappend placed [list $member $cell $center]
                lappend gates [list $center [dict get $cell pad] [dict get $devices $member g] $length]
                incr center $pitch
            }
            set drop [expr {max($drop, [dict get $cell pad])}]
            set x [expr {$x + [llength $members] * $pitch + $ext + $island_gap}]
        }
    }
    set width [expr {[lindex $taps end 0] + $tap_width}]

    # the largest matched group sits on the axis of the block
    set axis [expr {$width / 2}]
    set largest 0
    for {set index 0} {$index < [llength $groups]} {incr index} {
        if {![string match *+* [lindex $groups $index]]} {
            continue
        }
        set xs {}
        foreach column $columns {
            if {[lindex $column 3] == $index && [lindex $column 2] ne $rail} {
                lappend xs [lindex $column 0]
            }
        }
        if {[llength $xs] > $largest} {
            set largest [llength $xs]
            set axis [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
        }
    }

    # one track for every net in each channel
    set lower {}
    foreach gate $gates {
        set net [lindex $gate 2]
        if {$net ni $lower} {
            lappend lower $net
        }
    }
    set channels {}
    for {set index 0} {$index < [llength $groups]} {incr index} {
        set upper {}
        foreach column $columns {
            lassign $column cx height net owner
            if {$owner == $index && $net ni $upper} {
                lappend upper $net
            }
        }
        lappend channels [list $index [lindex $heights $index] $upper]
    }
    set above 0
    set stacked {}
    foreach channel [lsort -integer -index 1 $channels] {
        lassign $channel index height upper
        set base [expr {max($height, $above) + $channel_gap}]
        dict set stacked $index [list $base $upper]
        set above [expr {$base + [llength $upper] * $track_pitch}]
    }
    set below [expr {$drop + $channel_gap + [llength $lower] * $track_pitch}]
    set top [tcl::mathfunc::max {*}$heights]

    lappend rows [dict create name $name type $type fingers $placed columns $columns \
        gates $gates taps $taps lower $lower channels $stacked width $width axis $axis \
        top $top drop $drop below $below above $above]
}

proc lay::check_placed {} {
    variable left
    dict for {name count} $left {
        if {$count != 0} {
            error "$name has $count fingers that no row places"
        }
    }
}

# floorplan: rows are stacked from the bottom, each region in its own ring

proc lay::stack {} {
    variable rows
    variable row_gap
    variable ring_clear
    variable ring_width
    variable well_overlap
    variable well_gap
    variable regions

    set y 0
    set half 0
    foreach row $rows {
        set axis [dict get $row axis]
        set half [expr {max($half, $axis, [dict get $row width] - $axis)}]
    }
    set width [expr {2 * $half}]
    set stacked {}
    set type {}
    set region {}
    foreach row $rows {
        if {[dict get $row type] ne $type} {
            if {$type ne ""} {
                dict set region y2 [expr {$y - $row_gap}]
                lappend regions $region
                # both rings, the well edge and the gap to it
                set y [expr {$y - $row_gap + 2 * $ring_clear + $ring_width + $well_gap + $well_overlap}]
            }
            set type [dict get $row type]
            set region [dict create type $type y1 $y]
        }
        set base [expr {$y + [dict get $row below]}]
        dict set row y $base
        dict set row x [expr {$half - [dict get $row axis]}]
        lappend stacked $row
        set y [expr {$base + [dict get $row above] + $row_gap}]
        puts [format "row %-10s %6.2f + %6.2f um wide, %6.2f um of devices, %2d gate tracks, %d groups" \
            [dict get $row name] [expr {[dict get $row axis] / 200.0}] \
            [expr {([dict get $row width] - [dict get $row axis]) / 200.0}] \
            [expr {[dict get $row top] / 200.0}] \
            [llength [dict get $row lower]] [dict size [dict get $row channels]]]
    }
    dict set region y2 [expr {$y - $row_gap}]
    lappend regions $region
    set rows $stacked
    return $width
}

# drawing

proc lay::draw_fingers {} {
    variable rows
    variable tap_width
    foreach row $rows {
        set x0 [dict get $row x]
        set y0 [dict get $row y]
        if {[dict get $row type] eq "n"} {
            lassign {mvpsd mvpsc} tap contact
        } else {
            lassign {mvnsd mvnsc} tap contact
        }
        foreach column [dict get $row taps] {
            lassign $column x height
            set x [expr {$x0 + $x}]
            set top [expr {$y0 + $height}]
            set middle [expr {$x + $tap_width / 2}]
            rect $tap $x $y0 [expr {$x + $tap_width}] $top
            rect locali [expr {$middle - 17}] [expr {$y0 + 8}] [expr {$middle + 17}] [expr {$top - 8}]
            rect metal1 [expr {$middle - 23}] [expr {$y0 + 12}] [expr {$middle + 23}] [expr {$top - 12}]
            rect $contact [expr {$middle - 17}] [expr {$y0 + 24}] [expr {$middle + 17}] [expr {$top - 24}]
            rect mcon [expr {$middle - 17}] [expr {$y0 + 24}] [expr {$middle + 17}] [expr {$top - 24}]
        }
        set counts [dict create]
        foreach finger [dict get $row fingers] {
            lassign $finger name cell center
            dict incr counts $name
            set ox [expr {$x0 + $center - [dict get $cell gx]}]
            set oy [expr {$y0 - [dict get $cell gy]}]
            getcell [dict get $cell def] child 0 0 parent ${ox}i ${oy}i
            identify ${name}_[dict get $counts $name]
            select clear
        }
    }
}

# collect every connection point: tracks per channel, points per track
proc lay::collect {} {
    variable rows
    variable nets
    variable channel_gap
    variable track_pitch
    set nets [dict create]
    set index 0
    foreach row $rows {
        set x0 [dict get $row x]
        set y0 [dict get $row y]
        set tracks [dict create]
        set slot 0
        foreach net [dict get $row lower] {
            set ty [expr {$y0 - [dict get $row drop] - $channel_gap - $track_pitch / 2 - $slot * $track_pitch}]
            dict set tracks lower/$net $ty
            incr slot
        }
        dict for {group channel} [dict get $row channels] {
            lassign $channel base upper
            set slot 0
            foreach net $upper {
                set ty [expr {$y0 + $base + $track_pitch / 2 + $slot * $track_pitch}]
                dict set tracks $group/$net $ty
                incr slot
            }
        }
        foreach gate [dict get $row gates] {
            lassign $gate center pad net length
            set x [expr {$x0 + $center}]
            set ty [dict get $tracks lower/$net]
            dict lappend nets $net [list $index lower $ty $x [expr {$y0 - $pad + 30}] gate]
        }
        foreach column [dict get $row columns] {
            lassign $column cx height net group
            set x [expr {$x0 + $cx}]
            set ty [dict get $tracks $group/$net]
            dict lappend nets $net [list $index $group $ty $x [expr {$y0 + $height}] column]
        }
        incr index
    }
}

proc lay::median {values} {
    set values [lsort -integer $values]
    return [lindex $values [expr {[llength $values] / 2}]]
}

# vertical met3 trunks, one for each net that leaves a track; rails get two
proc lay::plan_trunks {pins edges rings axis} {
    variable nets
    variable trunks
    variable pairs
    variable trunk_width
    variable rail_width

    set wanted [dict create]
    dict for {net points} $nets {
        set ys {}
        set xs {}
        foreach point $points {
            lassign $point row channel ty x
            lappend ys $ty
            lappend xs $x
        }
        set tracks [lsort -unique -integer $ys]
        if {[llength $tracks] < 2 && $net ni $pins && $net ni $pairs} {
            continue
        }
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        if {[dict exists $rings $net]} {
            foreach ry [dict get $rings $net] {
                set y1 [expr {min($y1, $ry)}]
                set y2 [expr {max($y2, $ry)}]
            }
        }
        if {[dict exists $edges $net]} {
            set edge [dict get $edges $net]
            set y1 [expr {min($y1, $edge)}]
            set y2 [expr {max($y2, $edge)}]
        }
        set xs [lsort -integer $xs]
        dict set wanted $net [list $xs $y1 $y2]
    }
    set trunks {}

    # pairs first, each as near the axis as both sides allow
    foreach {first second} $pairs {
        lassign [dict get $wanted $first] xs1 a1 a2
        lassign [dict get $wanted $second] xs2 b1 b2
        set side [expr {[median $xs1] <= [median $xs2] ? -1 : 1}]
        for {set offset [expr {$trunk_width / 2 + 40}]} {1} {incr offset 20} {
            set x1 [expr {$axis + $side * $offset}]
            set x2 [expr {$axis - $side * $offset}]
            if {[free $x1 $a1 $a2 $trunk_width] && [free $x2 $b1 $b2 $trunk_width]} {
                break
            }
        }
        lappend trunks [list $first $x1 $a1 $a2 $trunk_width] [list $second $x2 $b1 $b2 $trunk_width]
        dict unset wanted $first
        dict unset wanted $second
    }

    # the rest, longest first, each at the free place nearest to its points
    set order {}
    dict for {net want} $wanted {
        lassign $want xs y1 y2
        if {$net in {vdd vss}} {
            lappend order [list $net [lindex $xs 0] $y1 $y2 $rail_width]
            lappend order [list $net [lindex $xs end] $y1 $y2 $rail_width]
        } else {
            lappend order [list $net [median $xs] $y1 $y2 $trunk_width]
        }
    }
    set order [lsort -decreasing -command {apply {{a b} {
        expr {([lindex $a 3] - [lindex $a 2]) - ([lindex $b 3] - [lindex $b 2])}
    }}} $order]
    foreach want $order {
        lassign $want net x y1 y2 width
        for {set step 0} {1} {incr step} {
            set candidate [expr {$x + ($step + 1) / 2 * 20 * ($step % 2 ? 1 : -1)}]
            if {[free $candidate $y1 $y2 $width]} {
                break
            }
        }
        lappend trunks [list $net $candidate $y1 $y2 $width]
    }
    foreach trunk [lsort -index 1 -integer $trunks] {
        lassign $trunk net x y1 y2
        puts [format "trunk %-6s at %6.2f um, %6.2f um long" $net [expr {$x / 200.0}] [expr {($y2 - $y1) / 200.0}]]
    }
}

proc lay::free {x y1 y2 width} {
    variable trunks
    variable trunk_space
    foreach trunk $trunks {
        lassign $trunk other tx ty1 ty2 tw
        if {$ty1 > $y2 + 200 || $ty2 < $y1 - 200} {
            continue
        }
        if {abs($x - $tx) < ($width + $tw) / 2 + $trunk_space} {
            return 0
        }
    }
    return 1
}

proc lay::draw_routes {} {
    variable nets
    variable trunks
    variable track_width
    variable stub_width

    dict for {net points} $nets {
        set own {}
        foreach trunk $trunks {
            if {[lindex $trunk 0] eq $net} {
                lappend own $trunk
            }
        }

        # tracks with their stubs
        set tracks [dict create]
        foreach point $points {
            lassign $point row channel ty x y kind
            dict lappend tracks $ty $x
            set half [expr {$stub_width / 2}]
            if {$kind eq "gate"} {
                rect metal1 [expr {$x - $half}] [expr {$ty - 26}] [expr {$x + $half}] $y
            } else {
                rect metal1 [expr {$x - $half}] [expr {$y - 20}] [expr {$x + $half}] [expr {$ty + 26}]
            }
            via1 $x $ty
        }
        dict for {ty xs} $tracks {
            foreach trunk $own {
                lappend xs [lindex $trunk 1]
                via2 [lindex $trunk 1] $ty
            }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 40}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 40}]
            rect metal2 $x1 [expr {$ty - $track_width / 2}] $x2 [expr {$ty + $track_width / 2}]
        }

        foreach trunk $own {
            lassign $trunk name tx y1 y2 width
            set half [expr {$width / 2}]
            if {$y2 - $y1 < 60} {
                # a trunk on a single track still meets the met3 minimum area
                incr y1 -30
                incr y2 30
            }
            rect metal3 [expr {$tx - $half}] [expr {$y1 - 33}] [expr {$tx + $half}] [expr {$y2 + 33}]
        }
    }
}

# rings of tap around each region, with the n-well over the pmos region
proc lay::ring {x1 y1 x2 y2 type} {
    variable ring_width
    variable ring_metal
    if {$type eq "p"} {
        set tap mvnsd
        set contact mvnsc
    } else {
        set tap mvpsd
        set contact mvpsc
    }
    set half [expr {$ring_width / 2}]
    set metal [expr {$ring_metal / 2}]
    foreach {ax ay bx by} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $tap [expr {$ax - $half}] [expr {$ay - $half}] [expr {$bx + $half}] [expr {$by + $half}]
        rect locali [expr {$ax - 33}] [expr {$ay - 33}] [expr {$bx + 33}] [expr {$by + 33}]
        rect metal1 [expr {$ax - $metal}] [expr {$ay - $metal}] [expr {$bx + $metal}] [expr {$by + $metal}]
    }
    foreach {ax ay bx by} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $contact [expr {$ax - 17}] [expr {$ay - 17}] [expr {$bx + 17}] [expr {$by + 17}]
        rect mcon [expr {$ax - 17}] [expr {$ay - 17}] [expr {$bx + 17}] [expr {$by + 17}]
    }
}

proc lay::begin {cell netlist} {
    variable left
    drc off
    cellname create $cell
    load $cell
    units internal
    read_netlist $netlist $cell
    set left [dict create]
    dict for {name device} $lay::devices {
        dict set left $name [dict get $device count]
        set rail [expr {[dict get $device type] eq "n" ? "vss" : "vdd"}]
        if {[dict get $device b] ne $rail} {
            error "$name: the bulk must be $rail"
        }
    }
}

# ring centre lines of every region, and the outline of the n-well
proc lay::frame {width} {
    variable regions
    variable ring_clear
    variable ring_width
    variable well_overlap
    variable margin
    set framed {}
    foreach region $regions {
        dict set region x1 [expr {-$ring_clear}]
        dict set region x2 [expr {$width + $ring_clear}]
        dict set region y1 [expr {[dict get $region y1] - $ring_clear}]
        dict set region y2 [expr {[dict get $region y2] + $ring_clear}]
        lappend framed $region
    }
    set regions $framed
    set half [expr {$ring_width / 2}]
    set bottom [expr {[dict get [lindex $regions 0] y1] - $half - $well_overlap - $margin}]
    set top [expr {[dict get [lindex $regions end] y2] + $half + $well_overlap + $margin}]
    return [list $bottom $top]
}

proc lay::rails {} {
    variable regions
    set rings [dict create]
    foreach region $regions {
        set rail [expr {[dict get $region type] eq "n" ? "vss" : "vdd"}]
        dict lappend rings $rail [dict get $region y1] [dict get $region y2]
    }
    return $rings
}

proc lay::draw_rings {} {
    variable regions
    variable trunks
    variable ring_width
    variable well_overlap
    set half [expr {$ring_width / 2}]
    foreach region $regions {
        set type [dict get $region type]
        set rail [expr {$type eq "n" ? "vss" : "vdd"}]
        lassign [list [dict get $region x1] [dict get $region y1] \
            [dict get $region x2] [dict get $region y2]] x1 y1 x2 y2
        ring $x1 $y1 $x2 $y2 $type
        if {$type eq "p"} {
            set grow [expr {$half + $well_overlap}]
            rect nwell [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
        }
        foreach trunk $trunks {
            lassign $trunk net tx
            if {$net eq $rail && $tx > $x1 + 60 && $tx < $x2 - 60} {
                foreach ty [list $y1 $y2] {
                    via1 $tx $ty
                    via2 $tx $ty
                }
            }
        }
    }
}

proc lay::pins {ports edges} {
    variable trunks
    variable margin
    set x1 0
    set x2 0
    foreach region $lay::regions {
        set x1 [expr {min($x1, [dict get $region x1])}]
        set x2 [expr {max($x2, [dict get $region x2])}]
    }
    set grow [expr {$lay::ring_width / 2 + $lay::well_overlap + $margin}]
    set x1 [expr {$x1 - $grow}]
    set x2 [expr {$x2 + $grow}]
    foreach trunk $trunks {
        lassign $trunk net tx ty1 ty2 width
        set x1 [expr {min($x1, $tx - $width / 2 - $margin)}]
        set x2 [expr {max($x2, $tx + $width / 2 + $margin)}]
    }
    lassign $edges bottom top

    set index 1
    foreach {net side direction use} $ports {
        foreach trunk $trunks {
            lassign $trunk name tx ty1 ty2 width
            if {$name ne $net} {
                continue
            }
            set half [expr {$width / 2}]
            if {$side eq "top"} {
                box values [expr {$tx - $half}]i [expr {$top - 100}]i [expr {$tx + $half}]i ${top}i
            } else {
                box values [expr {$tx - $half}]i ${bottom}i [expr {$tx + $half}]i [expr {$bottom + 100}]i
            }
            label $net c metal3
            port make $index
            port class $direction
            port use $use
        }
        incr index
    }
    return [list $x1 $bottom $x2 $top]
}

proc lay::ports {list} {
    variable ports $list
}

# nets whose trunks are placed as mirror images about the axis
proc lay::pairs {list} {
    variable pairs $list
}

# build the cell from the block's own script, and leave magic with a
# failure status on any error so that make stops
proc lay::generate {body} {
    global env
    variable ports
    set cell $env(CELL)
    set out $env(OUT)
    file delete [file join $out gds $cell.gds] [file join $out lef $cell.lef]
    if {[catch {
        begin $cell $env(NETLIST)
        uplevel 1 $body
        check_placed
        finish $cell $ports $out
    } message]} {
        puts stderr "$cell: $message"
        puts stderr $::errorInfo
        exit 1
    }
    quit -noprompt
}

proc lay::finish {cell ports out} {
    variable rows
    set width [stack]
    set edges [frame $width]
    lassign $edges bottom top

    set edge [dict create]
    foreach {net side direction use} $ports {
        dict set edge $net [expr {$side eq "top" ? $top - 33 : $bottom + 33}]
    }
    draw_fingers
    collect
    plan_trunks [dict keys $edge] $edge [rails] [expr {$width / 2}]
    draw_routes
    draw_rings
    set outline [pins $ports $edges]

    lassign $outline x1 y1 x2 y2
    select top cell
    property FIXED_BBOX "$x1 $y1 $x2 $y2"
    select clear
    puts [format "%s: %.2f um x %.2f um" $cell [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]

    drc on
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set errors 0
    foreach {why boxes} [drc listall why] {
        puts [format "drc: %4d %s" [llength $boxes] $why]
        incr errors [llength $boxes]
    }
    puts "drc: $errors in all"

    gds write [file join $out gds $cell.gds]
    set problems [feedback count]
    for {set index 1} {$index <= $problems} {incr index} {
        feedback find $index
        puts "gds: [feedback why] at [box values]"
    }
    set lef [file join $out lef $cell.lef]
    lef write $lef -hide

    # lef/ holds a committed copy, which signoff compares with this one
    set chan [open $lef]
    set text [read $chan]
    close $chan
    set chan [open $lef w]
    puts -nonewline $chan "# generated by layout/$cell.tcl (make layout); do not edit\n$text"
    close $chan
}
