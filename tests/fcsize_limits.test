package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] fcsize_lib.tcl]

# each headroom just past 50 mV and just inside it, on the example's supplies of +/-2.5 V
foreach {name changes expected} {
    step3-past   {vout_max 2.401}                {step 3: VSD(sat) = 0.5 (vdd - vout_max) is 0.0495 V, not above 0.05 V}
    step3-inside {vout_max 2.399}                none
    step3-target {vout_max 2.0 vout_max_target 2.401} {step 3: VSD(sat) = 0.5 (vdd - vout_max) is 0.0495 V, not above 0.05 V}
    step4-past   {vout_min -2.401}               {step 4: VDS(sat) = 0.5 (vout_min - vss) is 0.0495 V, not above 0.05 V}
    step4-inside {vout_min -2.399}               none
    step6-past   {vin_min -1.5915}               {step 6: vin_min - vss - Vov1 - VT1 is 0.04935 V, not above 0.05 V}
    step6-inside {vin_min -1.5905}               none
    step7-past   {vin_max 3.151}                 {step 7: vdd - vin_max + VT1 is 0.049 V, not above 0.05 V}
    step7-inside {vin_max 3.149}                 none
    ratio-high   {current_ratio 1.501}           {step 2: current_ratio 1.501 is outside 1.2 to 1.5}
    ratio-top    {current_ratio 1.5}             none
    ratio-low    {current_ratio 1.199}           {step 2: current_ratio 1.199 is outside 1.2 to 1.5}
    ratio-bottom {current_ratio 1.2}             none
    gain-past    {gain_min 7467}                 {step 8: Avd of 7466.3 V/V is below gain_min (7467 V/V)}
    gain-inside  {gain_min 7466}                 none
    power-past   {pdiss_max 1.2499e-3}           {step 9: Pdiss of 0.00125 W is above pdiss_max (0.0012499 W)}
    power-inside {pdiss_max 1.2501e-3}           none
} {
    test "fcsize-limit-$name" "limit case $name: $changes" -body {
        refusal $changes
    } -result $expected
}

# a target may only ask for more than its limit
foreach {name changes expected} {
    slew-below      {slew_target 9.99e6}     {slew_target: must be at least slew (10000000), read 9990000}
    slew-above      {slew_target 10.01e6}    none
    slew-hair       {slew_target 9999999}    {slew_target: must be at least slew (10000000), read 9999999}
    vout_min-hair   {vout_min_target -1.9999999} {vout_min_target: must be at most vout_min (-2), read -1.9999999}
    gb-below        {gb_target 9.99e6}       {gb_target: must be at least gb (10000000), read 9990000}
    vout_max-below  {vout_max_target 1.99}   {vout_max_target: must be at least vout_max (2), read 1.99}
    vout_min-above  {vout_min_target -1.99}  {vout_min_target: must be at most vout_min (-2), read -1.99}
    vout_min-below  {vout_min_target -2.01}  none
    vin_max-below   {vin_max_target 2.49}    {vin_max_target: must be at least vin_max (2.5), read 2.49}
    vin_min-above   {vin_min_target -1.49}   {vin_min_target: must be at most vin_min (-1.5), read -1.49}
} {
    test "fcsize-target-$name" "target case $name: $changes" -body {
        refusal $changes
    } -result $expected
}

test fcsize-target-used {a target replaces its limit in the step} -body {
    list [fixed [expr {[dict get [sized {slew_target 12e6}] i3] * 1e6}] 3] \
        [fixed [dict get [sized {vout_max_target 2.1}] vsd_sat] 3]
} -result {120.000 0.200}

# step 7 keeps the greater S4, whichever step gives it
test fcsize-step7-step3-greater {step 3 needs 80, step 7 needs 10.2: S4 = 80} -body {
    set result [sized {}]
    list [fixed [dict get $result s4_out] 2] [fixed [dict get $result s4_cm] 2] \
        [fixed [dict get $result s4] 2] [fixed [dict get $result s5] 2]
} -result {80.00 10.20 80.00 80.00}

test fcsize-step7-step7-greater {step 3 needs 80, step 7 needs 222.2: S4 = 222.2} -body {
    set result [sized {vin_max 3.05}]
    list [fixed [dict get $result s4_out] 2] [fixed [dict get $result s4_cm] 2] \
        [fixed [dict get $result s4] 2] [fixed [dict get $result s5] 2] \
        [fixed [dict get $result s6] 2]
} -result {80.00 222.22 222.22 222.22 80.00}

test fcsize-step7-gain {a larger S4 from step 7 is carried into the gain} -body {
    expr {[dict get [sized {vin_max 3.05}] gm4] > [dict get [sized {}] gm4]}
} -result 1

test fcsize-step7-reached {the input common mode that S4 reaches: 2.95 V in the example} -body {
    list [fixed [dict get [sized {}] vin_max_reached] 3] \
        [fixed [dict get [sized {vin_max 3.05}] vin_max_reached] 3]
} -result {2.950 3.050}

# squared headroom would hide these
test fcsize-headroom-negative {vout_max above vdd is refused, not squared} -body {
    refusal {vout_max 2.9}
} -result {step 3: VSD(sat) = 0.5 (vdd - vout_max) is -0.2 V, not above 0.05 V}

test fcsize-headroom-zero {vout_max at vdd is refused} -body {
    refusal {vout_max 2.5}
} -result {step 3: VSD(sat) = 0.5 (vdd - vout_max) is 0 V, not above 0.05 V}

test fcsize-step6-low-input {vin_min too close to vss for the tail is refused} -body {
    refusal {vin_min -2.0}
} -result {step 6: vin_min - vss - Vov1 - VT1 is -0.3592 V, not above 0.05 V}

test fcsize-not-finite {a result that overflows names its step} -body {
    refusal {gb 1e200}
} -result {step 5: s1 is not finite (Inf)}

foreach {name changes expected} {
    order-supply  {vss 2.5}            {vdd: must be above vss, read 2.5 against 2.5}
    order-output  {vout_min 2.1}       {vout_max: must be above vout_min, read 2 against 2.1}
    order-input   {vin_min 2.5}        {vin_max: must be above vin_min, read 2.5 against 2.5}
    zero-load     {cl 0.0}             {cl: must be above zero, read 0}
    zero-length   {l_tail 0.0}         {l_tail: must be above zero, read 0}
    infinite      {cl Inf}             {cl: Inf is not a finite number}
} {
    test "fcsize-spec-$name" "specification case $name: $changes" -body {
        refusal $changes
    } -result $expected
}

test fcsize-not-a-number {Inf over Inf inside a step names its step} -body {
    catch {fcsize::design $example_spec [dict replace $textbook lambda_n 1e-320]} message
    set message
} -result {step 8: a result is not finite (domain error: argument not in valid range)}

test fcsize-process-zero {a process constant of zero is refused by the steps too} -body {
    set process [dict replace $textbook lambda_n 0.0]
    catch {fcsize::design $example_spec $process} message
    set message
} -result {process constant lambda_n: must be a finite number above zero, read 0}

cleanupTests
