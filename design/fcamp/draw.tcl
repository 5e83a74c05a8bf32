#!/usr/bin/env tclsh
# types out the drawing of fcamp.sch with placeholder sizes; fcsize size --schematic sizes it afterwards
# usage: tclsh design/fcamp/draw.tcl ?output.sch?

set pins [dict create]
set fets [dict create]
set drawing {}

proc point {x y} {
    return [list $x $y]
}

proc fet {name type x y {flip 0}} {
    global fets pin
    set side [expr {$flip ? -1 : 1}]
    set line [expr {$x + 20 * $side}]
    set pin($name,gate) [point [expr {$x - 20 * $side}] $y]
    set pin($name,top) [point $line [expr {$y - 30}]]
    set pin($name,bottom) [point $line [expr {$y + 30}]]
    set pin($name,bulk) [point $line $y]
    set pin($name,flip) $flip
    set pin($name,type) $type
    dict set fets $name "C \{sky130_fd_pr/${type}fet_g5v0d10v5.sym\} $x $y 0 $flip\
        \{name=$name W=1 L=1 nf=1 mult=1 model=${type}fet_g5v0d10v5 spiceprefix=X\}"
}

proc wire {args} {
    global drawing
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        lappend drawing "N $x1 $y1 $x2 $y2 \{\}"
    }
}

proc label {at net {text left}} {
    global drawing
    lassign $at x y
    set flip [expr {$text eq "right"}]
    lappend drawing "C \{devices/lab_pin.sym\} $x $y 0 $flip \{name=l[incr ::labels] lab=$net\}"
}

proc port {name direction at {flip 0}} {
    global pins
    lassign $at x y
    dict set pins $name "C \{devices/${direction}pin.sym\} $x $y 0 $flip \{name=p_$name lab=$name\}"
}

proc text {words x y {size 0.4}} {
    global drawing
    lappend drawing "T \{$words\} $x $y 0 0 $size $size \{\}"
}

# label text points away from the device
proc gate {name net} {
    global pin
    label $pin($name,gate) $net [expr {$pin($name,flip) ? "right" : "left"}]
}

# bulk through a short stub, clear of the symbol's text
proc bulk {name} {
    global pin
    set net [expr {$pin($name,type) eq "n" ? "vss" : "vdd"}]
    lassign $pin($name,bulk) x y
    set outward [expr {$pin($name,flip) ? -1 : 1}]
    set x2 [expr {$x + 30 * $outward}]
    wire $x $y $x2 $y
    label [point $x2 $y] $net [expr {$pin($name,flip) ? "left" : "right"}]
}

proc end {name side net} {
    global pin
    label $pin($name,$side) $net [expr {$pin($name,flip) ? "left" : "right"}]
}

# wire from the bottom of one device to the top of the next, with a joint between
proc joint {upper lower y} {
    global pin
    lassign $pin($upper,bottom) x y1
    lassign $pin($lower,top) - y2
    wire $x $y1 $x $y
    wire $x $y $x $y2
    return [point $x $y]
}

# gate tied to the drain through a joint on the drain wire
proc diode {name y} {
    global pin
    lassign $pin($name,gate) gx gy
    lassign $pin($name,top) dx
    wire $gx $gy $gx $y $dx $y
}

proc rail {y from to taps} {
    set xs [lsort -integer -unique [concat $from $to $taps]]
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        wire $x1 $y $x2 $y
    }
}

proc to_rail {name side y} {
    global pin
    lassign $pin($name,$side) x y1
    wire $x $y1 $x $y
    return $x
}

set vdd_rail -800
set vss_rail 0
set vdd_taps {}
set vss_taps {}

# folded cascode
text "folded cascode" 1460 -900
fet M1 n 1800 -240
fet M2 n 2100 -240 1
fet M3 n 1930 -130
fet M4 p 1500 -720 1
fet M5 p 2500 -720
fet M6 p 1500 -600 1
fet M7 p 2500 -600
fet M6P p 1500 -480 1
fet M7P p 2500 -480
fet M8P n 1500 -320 1
fet M9P n 2500 -320
fet M8 n 1500 -200 1
fet M9 n 2500 -200
fet M10 n 1500 -80 1
fet M11 n 2500 -80

foreach {left right} {M4 M5 M6 M7 M6P M7P M8P M9P M8 M9 M10 M11} {
    bulk $left
    bulk $right
}
foreach {left right net} {M4 M5 pb1 M6 M7 pb2 M6P M7P pb3 M8P M9P nb3 M8 M9 nb2} {
    gate $left $net
    gate $right $net
}
lappend vdd_taps [to_rail M4 top $vdd_rail] [to_rail M5 top $vdd_rail]
lappend vss_taps [to_rail M10 bottom $vss_rail] [to_rail M11 bottom $vss_rail]

foreach {upper lower left y upper_right lower_right right} {
    M4 M6 fl -660 M5 M7 fr
    M6 M6P cl -540 M7 M7P cr
    M6P M8P ol -400 M7P M9P out
    M8P M8 mg -260 M9P M9 mr
    M8 M10 sl -140 M9 M11 sr
} {
    set joint_left($left) [joint $upper $lower $y]
    set joint_right($right) [joint $upper_right $lower_right $y]
    label $joint_left($left) $left left
    if {$right ne "out"} {
        label $joint_right($right) $right right
    }
}

# input pair drains into the folding nodes
lassign $pin(M1,top) x y
wire $x $y $x -660 {*}$joint_left(fl)
lassign $pin(M2,top) x y
wire $x $y $x -660 {*}$joint_right(fr)

lassign $pin(M1,bottom) x1 y1
lassign $pin(M2,bottom) x2 y2
lassign $pin(M3,top) x3 y3
wire $x1 $y1 $x1 -190 $x3 -190
wire $x2 $y2 $x2 -190 $x3 -190
wire $x3 $y3 $x3 -190
label [point $x3 -190] tail right
bulk M1
bulk M2
bulk M3
gate M3 nb1
end M3 bottom vss

lassign $pin(M1,gate) x y
wire $x $y 1720 $y
port inp i [point 1720 $y]
lassign $pin(M2,gate) x y
wire $x $y 2180 $y
port inn i [point 2180 $y] 1

# mirror gates, tied to the drain of M8
lassign $joint_left(mg) x y
wire $x $y 1620 $y 1620 -80
lassign $pin(M10,gate) x y
wire $x $y 1620 $y
lassign $pin(M11,gate) x y
wire 1620 $y $x $y

lassign $joint_right(out) x y
wire $x $y 2620 $y
port out o [point 2620 $y]

# bias network, one column for each reference
text "bias network" 140 -900

fet MPD3 n 200 -440
fet MB1 n 200 -80
lassign $pin(MPD3,top) x y
wire $x $y $x -540 160 -540
port ibias i [point 160 -540]
gate MPD3 pdb
joint MPD3 MB1 -140
diode MB1 -140
gate MB1 nb1
lappend vss_taps [to_rail MB1 bottom $vss_rail]

fet MB3 p 380 -720
fet MB4 p 380 -600
fet MB2 n 380 -80
label [joint MB3 MB4 -660] q1 right
label [joint MB4 MB2 -400] pb1 right
foreach {name net} {MB3 pb1 MB4 pb2 MB2 nb1} {
    gate $name $net
}

fet MB6 p 560 -720
fet MB7 p 560 -600
fet MB5 n 560 -80
label [joint MB6 MB7 -660] q2 right
joint MB7 MB5 -540
diode MB7 -540
foreach {name net} {MB6 pb2 MB7 pb2 MB5 nb1} {
    gate $name $net
}

fet MB8 p 740 -720
fet MB9 p 740 -600
fet MB10 n 740 -200
fet MB11 n 740 -80
label [joint MB8 MB9 -660] q3 right
joint MB9 MB10 -260
diode MB10 -260
label [joint MB10 MB11 -140] q4 right
foreach {name net} {MB8 pb1 MB9 pb2 MB10 nb2 MB11 nb2} {
    gate $name $net
}

fet MB12 p 920 -720
fet MB13 p 920 -600
fet MB14 n 920 -200
fet MB15 n 920 -80
label [joint MB12 MB13 -660] q5 right
joint MB13 MB14 -260
diode MB14 -260
joint MB14 MB15 -140
diode MB15 -140
foreach {name net} {MB12 pb1 MB13 pb2 MB14 nb3 MB15 d1} {
    gate $name $net
}

fet MB18 p 1100 -720
fet MB17 p 1100 -600
fet MB16 n 1100 -80
joint MB18 MB17 -660
diode MB18 -660
joint MB17 MB16 -540
diode MB17 -540
foreach {name net} {MB18 d2 MB17 pb3 MB16 nb1} {
    gate $name $net
}

foreach name {MPD3 MB1 MB2 MB3 MB4 MB5 MB6 MB7 MB8 MB9 MB10 MB11 MB12 MB13 MB14 MB15 MB16 MB17 MB18} {
    bulk $name
}
foreach name {MB3 MB6 MB8 MB12 MB18} {
    lappend vdd_taps [to_rail $name top $vdd_rail]
}
foreach name {MB2 MB5 MB11 MB15 MB16} {
    lappend vss_taps [to_rail $name bottom $vss_rail]
}

port vdd io [point 100 $vdd_rail] 1
port vss io [point 100 $vss_rail] 1
rail $vdd_rail 100 2520 $vdd_taps
rail $vss_rail 100 2520 $vss_taps

# power-down inverter and the clamps on every bias line
text "power-down" 140 140

fet MPD1 p 240 260
fet MPD2 n 240 380
lassign $pin(MPD1,gate) x1 y1
lassign $pin(MPD2,gate) x2 y2
wire $x1 $y1 200 $y1 200 320
wire $x2 $y2 200 $y2 200 320
wire 200 320 140 320
port pd i [point 140 320]
label [joint MPD1 MPD2 320] pdb right
end MPD1 top vdd
end MPD2 bottom vss
bulk MPD1
bulk MPD2

foreach {pull clamp x} {MPD7 MPD4 480 MPD8 MPD5 660 MPD9 MPD6 840} {
    fet $pull p $x 260
    fet $clamp n $x 420
}
foreach {pull clamp net} {MPD7 MPD4 1 MPD8 MPD5 2 MPD9 MPD6 3} {
    end $pull top vdd
    gate $pull pdb
    end $pull bottom pb$net
    bulk $pull
    end $clamp top nb$net
    gate $clamp pd
    end $clamp bottom vss
    bulk $clamp
}

set order {M1 M2 M3 M4 M5 M6 M7 M6P M7P M8P M9P M8 M9 M10 M11
    MB1 MB2 MB3 MB4 MB5 MB6 MB7 MB8 MB9 MB10 MB11 MB12 MB13 MB14 MB15 MB16 MB17 MB18
    MPD1 MPD2 MPD3 MPD4 MPD5 MPD6 MPD7 MPD8 MPD9}
if {[lsort $order] ne [lsort [dict keys $fets]]} {
    error "device order does not match the drawing"
}

# ports first and devices in table order, so that the netlist keeps its order
set out [expr {$argc > 0 ? [lindex $argv 0] : [file join [file dirname [info script]] fcamp.sch]}]
set chan [open $out.tmp w]
puts $chan "v \{xschem version=3.4.5 file_version=1.2\}"
foreach record {G K V S E} {
    puts $chan "$record \{\}"
}
puts $chan "T \{fcamp, drawn by design/fcamp/draw.tcl, sized by fcsize from specs/fcamp.spec\} 140 -980 0 0 0.5 0.5 \{\}"
foreach name {vdd vss inp inn out ibias pd} {
    puts $chan [dict get $pins $name]
}
foreach name $order {
    puts $chan [dict get $fets $name]
}
foreach record $drawing {
    puts $chan $record
}
close $chan
file rename -force $out.tmp $out
