package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] fcsize_lib.tcl]

set run [fcsize_cli example]
set text [lindex $run 1]

test fcsize-example-status {fcsize example runs cleanly} -body {
    lrange $run 0 0
} -result 0

# the seven figures of Example 6.5-3, to the digits it prints
foreach {name label expected} {
    i3    {I3 = SR CL}          100
    s4    {S4 = S5 taken}       80
    s8    {S8 = S9 = S10 = S11} 36.36
    s1    {S1 = S2}             35.9
    s3    S3                    91.6
    pdiss Pdiss                 1.25
    avd   Avd                   7,464
} {
    test "fcsize-example-$name" "$label as the example prints it" -body {
        printed $text $label
    } -result $expected
}

test fcsize-example-units {the seven figures carry their units} -body {
    list [regexp -line {I3 = SR CL\s+100 uA$} $text] [regexp -line {Pdiss\s+1\.25 mW$} $text] \
        [regexp -line {Avd\s+7,464 V/V$} $text]
} -result {1 1 1}

# intermediates of the example's continuation
foreach {name label expected} {
    s6    {S6 = S7}   80
    s4_cm {S4 needed} 10.2
    gm1   gm1         628
    gm8   {gm8 = gm9} 774.6
    r_ii  RII         86.07
    r_out Rout        19.40
    k     k           3.4375
} {
    test "fcsize-example-$name" "$label as the example's continuation prints it" -body {
        printed $text $label
    } -result $expected
}

test fcsize-full-s3 {design mode keeps full precision: S3 = 91.655} -body {
    fixed [dict get [sized {}] s3] 3
} -result 91.655

test fcsize-full-avd {design mode keeps full precision: Avd = 7,466} -body {
    fixed [dict get [sized {}] avd] 0
} -result 7466

test fcsize-full-s1 {design mode keeps full precision: S1 = 35.889} -body {
    fixed [dict get [sized {}] s1] 3
} -result 35.889

test fcsize-full-printed {fcsize size prints the full-precision figures} -body {
    set run [fcsize_cli size [file join $root specs example_6_5_3.spec] --process textbook]
    list [lindex $run 0] [printed [lindex $run 1] S3] [printed [lindex $run 1] Avd]
} -result {0 91.65 7,466}

test fcsize-carry-s1 {the example carries S1 at 35.9 into step 6} -body {
    set result [sized {} $fcsize::example_carry]
    list [dict get $result s1] [fixed [dict get $result s3] 3]
} -result {35.9 91.624}

test fcsize-carry-gain {the example carries gm1 at 628 uS and Rout at 19.40 Mohm into Avd} -body {
    set result [sized {} $fcsize::example_carry]
    list [fixed [expr {[dict get $result gm1] * 1e6}] 3] \
        [fixed [expr {[dict get $result r_out] / 1e6}] 3] [fixed [dict get $result avd] 1]
} -result {628.000 19.400 7464.4}

test fcsize-sizes {W is S times L, from each device's own length} -body {
    set result [sized {l_input 2e-6 l_source_n 3e-6}]
    set devices [dict get $result devices]
    list [fixed [expr {[dict get $devices M1 w] * 1e6}] 3] [dict get $devices M1 l] \
        [fixed [expr {[dict get $devices M10 w] * 1e6}] 3] [dict get $devices M3 l]
} -result {71.779 2e-6 109.091 1e-6}

test fcsize-round-digits {rounding to significant digits on both sides of the point} -body {
    list [fcsize::round_digits 35.889 3] [fcsize::round_digits 628.3185e-6 3] \
        [fcsize::round_digits 19.3953e6 4] [fcsize::round_digits -0.15916 2]
} -result {35.9 0.000628 19400000.0 -0.16}

test fcsize-show {figures print in fixed point with thousands separated} -body {
    list [fcsize::show 7466.3 4] [fcsize::show 80 2] [fcsize::show 19.3953 4] \
        [fcsize::show 1234567.8 7] [fcsize::show 0.0001592 3] [fcsize::show -1234.5 5]
} -result {7,466 80 19.40 1,234,568 0.000159 -1,234.5}

cleanupTests
