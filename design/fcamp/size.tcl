#!/usr/bin/env tclsh
# first sizing of fcamp by the nine steps, written into the W, L and nf of the drawn schematic
# usage: tclsh design/fcamp/size.tcl ?schematic.sch?

lappend auto_path [file normalize [file join [file dirname [info script]] .. ..]]
package require fcsize

# square-law constants at tt and 27 C, L = 1 um, from design/fcamp/constants.sp
set kpn 103e-6
set kpp 43e-6
set vtn 0.77
set vtp 0.98

# targets
set vdd 5.0
set cload 10e-12
set slew 13e6
set gb_tt 14.5e6
set ratio 1.23
set vsat_p 0.13
set vsat_n 0.11
set gm_ratio 0.9
set margin_p 6
set margin_n 6

proc snap {w nf} {
    # whole fingers on a 0.01 um grid
    set finger [expr {round(100.0 * $w / $nf) / 100.0}]
    return [format %g [expr {$finger * $nf}]]
}

proc split_fingers {w} {
    # W, L and nf of a bias device, fingers of about 14 um
    set nf [expr {max(1, round($w / 14.0))}]
    return [list [snap $w $nf] 1 $nf]
}

proc fingers {s nf} {
    # whole-micron fingers for the large devices, at L = 1 um
    return [expr {$nf * round($s / $nf)}]
}

# step 1: slew rate
set i3 [expr {$slew * $cload}]

# step 2: folding currents
set i4 [expr {$ratio * $i3}]
set i6 [expr {$i4 - $i3 / 2.0}]

# step 3: upper output range
set s4 [expr {2.0 * $i4 / ($kpp * $vsat_p ** 2)}]
set s6 [expr {2.0 * $i6 / ($kpp * $vsat_p ** 2)}]

# step 4: lower output range
set s10 [expr {2.0 * $i6 / ($kpn * $vsat_n ** 2)}]

# step 5: gb, with the moderate-inversion shortfall of gm1 against the square law
set gm1 [expr {2.0 * 3.14159265 * $gb_tt * $cload}]
set s1 [expr {$gm1 ** 2 / ($kpn * $i3) / $gm_ratio ** 2}]

# step 6: lowest input common mode, vt1 raised by body effect at vsb of about 0.4 V
set vin_min 1.5
set vt1_body 0.90
set vov1 [expr {sqrt($i3 / ($kpn * $s1))}]
set head6 [expr {$vin_min - $vov1 - $vt1_body}]
set s3_min [expr {2.0 * $i3 / ($kpn * $head6 ** 2)}]

# the tail is 13 units of the mb1 diode, far above step 6's minimum, to keep margin at ss and -40 C
set ibias 10e-6
set wunit 8
set units3 [expr {round($i3 / $ibias)}]
set s3 [expr {$units3 * $wunit}]

# step 7: highest input common mode
set vin_max 3.5
set head7 [expr {$vdd - $vin_max + $vtn}]
set s4_cm [expr {2.0 * $i4 / ($kpp * $head7 ** 2)}]
set s4 [expr {max($s4, $s4_cm)}]

# step 8: gain, gds/id at each device's own vds (constants.sp)
set gm6 [expr {sqrt(2.0 * $kpp * $s6 * $i6)}]
set gm8 [expr {sqrt(2.0 * $kpn * $s10 * $i6)}]
set rds5 [expr {1.0 / (0.32 * $i4)}]
set rds2 [expr {1.0 / (0.017 * $i3 / 2.0)}]
set rds7 [expr {1.0 / (0.042 * $i6)}]
set rds9 [expr {1.0 / (0.017 * $i6)}]
set rds11 [expr {1.0 / (0.50 * $i6)}]
set rup [expr {$gm6 * $rds7 * ($rds5 * $rds2 / ($rds5 + $rds2))}]
set rdown [expr {$gm8 * $rds9 * $rds11}]
set rout [expr {$rup * $rdown / ($rup + $rdown)}]
set gain [expr {$gm1 * $rout}]

# step 9: dissipation, with 70 uA of reference branches and ibias
set pdiss [expr {$vdd * (2.0 * $i4 + 70e-6)}]

foreach {label value} [list I3 $i3 I4 $i4 I6 $i6 S4 $s4 S4_cm $s4_cm S6 $s6 S10 $s10 \
        gm1 $gm1 S1 $s1 Vov1 $vov1 S3_min $s3_min S3 $s3 Rout $rout Avd $gain Pdiss $pdiss] {
    puts [format "%-6s %g" $label $value]
}

set w1 [fingers $s1 10]
set w4 [fingers $s4 20]
set w6 [fingers $s6 10]
set w10 [fingers $s10 10]

# replicas at a fraction of their devices' current
set f20 [expr {20e-6 / $i4}]
set f10 [expr {10e-6 / $i4}]
set f5 [expr {5e-6 / $i4}]
set c20 [expr {20e-6 / $i6}]
set c10 [expr {10e-6 / $i6}]
set c5 [expr {5e-6 / $i6}]

set sizes [dict create \
    M1 [list $w1 1 10] \
    M2 [list $w1 1 10] \
    M3 [list $s3 1 $units3] \
    M4 [list $w4 1 20] \
    M5 [list $w4 1 20] \
    M6 [list $w6 1 10] \
    M7 [list $w6 1 10] \
    M6P [list 120 1 6] \
    M7P [list 120 1 6] \
    M8P [list 60 1 4] \
    M9P [list 60 1 4] \
    M8 [list $w10 1 10] \
    M9 [list $w10 1 10] \
    M10 [list $w10 1 10] \
    M11 [list $w10 1 10] \
    MB1 [list $wunit 1 1] \
    MB2 [list [expr {2 * $wunit}] 1 2] \
    MB3 [split_fingers [expr {$w4 * $f20}]] \
    MB4 [split_fingers [expr {$w6 * $c20}]] \
    MB5 [list $wunit 1 1] \
    MB6 [split_fingers [expr {$w4 * $f10 / $margin_p}]] \
    MB7 [split_fingers [expr {$w6 * $c10}]] \
    MB8 [split_fingers [expr {$w4 * $f10}]] \
    MB9 [split_fingers [expr {$w6 * $c10}]] \
    MB10 [split_fingers [expr {$w10 * $c10}]] \
    MB11 [split_fingers [expr {$w10 * $c10 / $margin_n}]] \
    MB12 [split_fingers [expr {$w4 * $f5}]] \
    MB13 [split_fingers [expr {$w6 * $c5}]] \
    MB14 [list 2 4 1] \
    MB15 [list 2 4 1] \
    MB16 [list $wunit 2 1] \
    MB17 [list 2 2 1] \
    MB18 [list 2 2 1] \
    MPD1 [list 2 0.5 1] \
    MPD2 [list 1 0.5 1] \
    MPD3 [list 4 0.5 1] \
    MPD4 [list 1 0.5 1] \
    MPD5 [list 1 0.5 1] \
    MPD6 [list 1 0.5 1] \
    MPD7 [list 1 0.5 1] \
    MPD8 [list 1 0.5 1] \
    MPD9 [list 1 0.5 1] \
]

set schematic [expr {$argc > 0 ? [lindex $argv 0] : [file join [file dirname [info script]] fcamp.sch]}]
if {[catch {fcsize::schematic::write $schematic $sizes} message]} {
    puts stderr "size.tcl: $message"
    exit 1
}
