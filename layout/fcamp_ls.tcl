# lshv stands right of fcamp with the bottoms level, and pd, vss and vdd join
# the two on metal 4, which neither cell uses
#
# Magic names a device cell from a hash of its parameters, so a name that both
# GDS files hold is one device and is read once. Two different devices under
# one name would show as a size mismatch in LVS.

source [file join [file dirname [info script]] lib.tcl]

namespace eval ls {
    # space between the outlines; each cell keeps its geometry 0.5 um inside
    # its own, so the two wells are at least 2 um apart
    variable gap 1.0

    # metal 4 widths
    variable signal_width 0.4
    variable supply_width 0.8
}

# the pins of a cell's LEF as {net {x1 y1 x2 y2} ...} in um, in the cell's
# own coordinates, and its outline
proc ls::read_lef {path} {
    set chan [open $path]
    set text [read $chan]
    close $chan
    set pins {}
    set net ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^ORIGIN ([-0-9.]+) ([-0-9.]+) ;} $line -> ox oy]} {
            set origin [list [expr {-$ox}] [expr {-$oy}]]
        } elseif {[regexp {^SIZE ([0-9.]+) BY ([0-9.]+) ;} $line -> w h]} {
            set size [list $w $h]
        } elseif {[regexp {^PIN (\S+)$} $line -> net]} {
        } elseif {[regexp {^END (\S+)$} $line -> name] && $name eq $net} {
            set net ""
        } elseif {$net ne "" && [regexp {^RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $line -> x1 y1 x2 y2]} {
            lappend pins $net [list $x1 $y1 $x2 $y2]
        }
    }
    if {![info exists origin] || ![info exists size] || [llength $pins] == 0} {
        error "$path: no ORIGIN, SIZE or PIN found"
    }
    lassign $origin x0 y0
    lassign $size w h
    return [list $pins [list $x0 $y0 [expr {$x0 + $w}] [expr {$y0 + $h}]]]
}

# the one pin rectangle of net in a cell placed at dx, picked by side:
# left, right, top or bottom, the one furthest that way
proc ls::pin {pins net dx side} {
    set best ""
    foreach {name rect} $pins {
        if {$name ne $net} {
            continue
        }
        lassign $rect x1 y1 x2 y2
        set value [dict get [list left [expr {-$x1}] right $x2 top $y2 bottom [expr {-$y1}]] $side]
        if {$best eq "" || $value > $best} {
            set best $value
            set found [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
        }
    }
    if {$best eq ""} {
        error "no pin $net"
    }
    return $found
}

proc ls::box_um {x1 y1 x2 y2} {
    box values [lay::um $x1]i [lay::um $y1]i [lay::um $x2]i [lay::um $y2]i
}

# a via 3 at the middle of a pin rectangle, as large as the rectangle takes
proc ls::via3 {rect} {
    lassign $rect x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    # magic grows metal 3 by 0.05 um east and west of the via box
    set w [expr {max(0.32, min(0.8, $x2 - $x1 - 0.1))}]
    set h [expr {max(0.32, min(0.8, $y2 - $y1))}]
    box_um [expr {$cx - $w / 2}] [expr {$cy - $h / 2}] [expr {$cx + $w / 2}] [expr {$cy + $h / 2}]
    sky130::via3_draw
    return [list $cx $cy]
}

proc ls::m4 {x1 y1 x2 y2} {
    box_um [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint metal4
}

# a block pin: metal 3 over the subcell's pin, labelled as a port
proc ls::block_pin {rect net index direction use} {
    lassign $rect x1 y1 x2 y2
    box_um $x1 $y1 $x2 $y2
    paint metal3
    label $net c metal3
    port make $index
    port class $direction
    port use $use
}

proc ls::build {} {
    global env
    variable gap
    variable signal_width
    variable supply_width
    set out $env(OUT)
    set cell $env(CELL)
    file delete [file join $out gds $cell.gds] [file join $out lef $cell.lef]

    lassign [read_lef [file join $out lef fcamp.lef]] amp amp_outline
    lassign [read_lef [file join $out lef lshv.lef]] shift shift_outline
    lassign $amp_outline ax1 ay1 ax2 ay2
    lassign $shift_outline sx1 sy1 sx2 sy2
    if {$ay1 != $sy1} {
        error "fcamp and lshv outlines start at y $ay1 and $sy1"
    }
    # lshv's outline starts gap right of fcamp's
    set dx [expr {$ax2 + $gap - $sx1}]

    drc off
    gds noduplicates true
    # the cells keep the GDS that their own generators wrote
    gds readonly true
    gds read [file join $out gds fcamp.gds]
    gds read [file join $out gds lshv.gds]
    cellname create $cell
    load $cell
    units internal
    getcell fcamp child 0 0 parent 0 0
    identify x1
    getcell lshv child 0 0 parent [lay::um $dx]i 0
    identify x2

    # pd: lshv's pd pin up at its top edge, across on metal 4 and down to
    # fcamp's pd pin on its bottom edge
    set half [expr {$signal_width / 2}]
    lassign [pin $shift pd $dx top] x1 y1 x2 y2
    lassign [via3 [list $x1 [expr {$y2 - 0.8}] $x2 $y2]] px py
    lassign [pin $amp pd 0 bottom] x1 y1 x2 y2
    lassign [via3 [list $x1 [expr {$y1 + 0.05}] $x2 [expr {$y1 + 0.85}]]] qx qy
    m4 [expr {$px - $half}] [expr {$py - $half}] [expr {$qx + $half}] [expr {$py + $half}]
    m4 [expr {$qx - $half}] [expr {$qy - $half}] [expr {$qx + $half}] [expr {$py + $half}]

    # vss: fcamp's right pin to lshv's left pin along the bottom edge
    set half [expr {$supply_width / 2}]
    lassign [via3 [pin $amp vss 0 right]] ux uy
    lassign [via3 [pin $shift vss $dx left]] vx vy
    m4 [expr {$ux - $half}] [expr {$uy - $half}] [expr {$vx + $half}] [expr {$vy + $half}]

    # vdd: lshv's right pin up the free column over lshv to fcamp's right
    # pin on the top edge
    lassign [via3 [pin $shift vdd $dx right]] ux uy
    lassign [via3 [pin $amp vdd 0 right]] vx vy
    m4 [expr {$ux - $half}] [expr {$uy - $half}] [expr {$ux + $half}] [expr {$vy + $half}]
    m4 [expr {$vx - $half}] [expr {$vy - $half}] [expr {$ux + $half}] [expr {$vy + $half}]

    # the block's pins, on its top and bottom edges, in the schematic's order
    set index 1
    foreach {net direction use} {
        vdd inout power
        vss inout ground
        vddl inout power
        inp input signal
        inn input signal
        out output signal
        ibias input signal
        pd_lv input signal
    } {
        set found 0
        foreach {pins dx_cell} [list $amp 0 $shift $dx] {
            foreach {name rect} $pins {
                lassign $rect x1 y1 x2 y2
                # only the pins on the block's bottom or top edge
                if {$name eq $net && ($y1 == $ay1 || $y2 == max($ay2, $sy2))} {
                    block_pin [list [expr {$x1 + $dx_cell}] $y1 [expr {$x2 + $dx_cell}] $y2] $net $index $direction $use
                    set found 1
                }
            }
        }
        if {!$found} {
            error "no pin $net in fcamp or lshv"
        }
        incr index
    }

    set outline [list [lay::um $ax1] [lay::um $ay1] [lay::um [expr {$sx2 + $dx}]] [lay::um [expr {max($ay2, $sy2)}]]]
    select top cell
    property FIXED_BBOX $outline
    select clear
    lassign $outline x1 y1 x2 y2
    puts [format "%s: %.2f um x %.2f um" $cell [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
    lay::write_views $cell $out
}

if {[catch {ls::build} message]} {
    puts stderr "fcamp_ls: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
