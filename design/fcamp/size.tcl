#!/usr/bin/env tclsh
# first sizing of fcamp by the nine steps, and the schematic that follows from it
# usage: tclsh design/fcamp/size.tcl ?output.sch?

source [file join [file dirname [info script]] .. schwrite.tcl]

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

set devices [list \
    [list M1 n fl inp tail vss $w1 1 10] \
    [list M2 n fr inn tail vss $w1 1 10] \
    [list M3 n tail nb1 vss vss $s3 1 $units3] \
    [list M4 p fl pb1 vdd vdd $w4 1 20] \
    [list M5 p fr pb1 vdd vdd $w4 1 20] \
    [list M6 p cl pb2 fl vdd $w6 1 10] \
    [list M7 p cr pb2 fr vdd $w6 1 10] \
    [list M6P p ol pb3 cl vdd 120 1 6] \
    [list M7P p out pb3 cr vdd 120 1 6] \
    [list M8P n ol nb3 mg vss 60 1 4] \
    [list M9P n out nb3 mr vss 60 1 4] \
    [list M8 n mg nb2 sl vss $w10 1 10] \
    [list M9 n mr nb2 sr vss $w10 1 10] \
    [list M10 n sl mg vss vss $w10 1 10] \
    [list M11 n sr mg vss vss $w10 1 10] \
    [list MB1 n nb1 nb1 vss vss $wunit 1 1] \
    [list MB2 n pb1 nb1 vss vss [expr {2 * $wunit}] 1 2] \
    [list MB3 p q1 pb1 vdd vdd {*}[split_fingers [expr {$w4 * $f20}]]] \
    [list MB4 p pb1 pb2 q1 vdd {*}[split_fingers [expr {$w6 * $c20}]]] \
    [list MB5 n pb2 nb1 vss vss $wunit 1 1] \
    [list MB6 p q2 pb2 vdd vdd {*}[split_fingers [expr {$w4 * $f10 / $margin_p}]]] \
    [list MB7 p pb2 pb2 q2 vdd {*}[split_fingers [expr {$w6 * $c10}]]] \
    [list MB8 p q3 pb1 vdd vdd {*}[split_fingers [expr {$w4 * $f10}]]] \
    [list MB9 p nb2 pb2 q3 vdd {*}[split_fingers [expr {$w6 * $c10}]]] \
    [list MB10 n nb2 nb2 q4 vss {*}[split_fingers [expr {$w10 * $c10}]]] \
    [list MB11 n q4 nb2 vss vss {*}[split_fingers [expr {$w10 * $c10 / $margin_n}]]] \
    [list MB12 p q5 pb1 vdd vdd {*}[split_fingers [expr {$w4 * $f5}]]] \
    [list MB13 p nb3 pb2 q5 vdd {*}[split_fingers [expr {$w6 * $c5}]]] \
    [list MB14 n nb3 nb3 d1 vss 2 4 1] \
    [list MB15 n d1 d1 vss vss 2 4 1] \
    [list MB16 n pb3 nb1 vss vss $wunit 2 1] \
    [list MB17 p pb3 pb3 d2 vdd 2 2 1] \
    [list MB18 p d2 d2 vdd vdd 2 2 1] \
    [list MPD1 p pdb pd vdd vdd 2 0.5 1] \
    [list MPD2 n pdb pd vss vss 1 0.5 1] \
    [list MPD3 n ibias pdb nb1 vss 4 0.5 1] \
    [list MPD4 n nb1 pd vss vss 1 0.5 1] \
    [list MPD5 n nb2 pd vss vss 1 0.5 1] \
    [list MPD6 n nb3 pd vss vss 1 0.5 1] \
    [list MPD7 p pb1 pdb vdd vdd 1 0.5 1] \
    [list MPD8 p pb2 pdb vdd vdd 1 0.5 1] \
    [list MPD9 p pb3 pdb vdd vdd 1 0.5 1] \
]

set out [expr {$argc > 0 ? [lindex $argv 0] : [file join [file dirname [info script]] fcamp.sch]}]
sch_write $out $devices {vdd io vss io inp i inn i out o ibias i pd i} \
    "fcamp, written by design/fcamp/size.tcl"
