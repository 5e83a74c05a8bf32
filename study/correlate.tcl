#!/usr/bin/env tclsh
# pairs two rows of a signoff spec/values.csv by mismatch sample and prints their
# means and sigmas (n - 1), their correlation and the samples that each puts lowest
# usage: tclsh study/correlate.tcl VALUES.CSV ROW ROW ?-corner NAME? ?-lowest N?

proc fail {message} {
    puts stderr "correlate: $message"
    exit 1
}

proc samples {lines row corner} {
    set values [dict create]
    set corners {}
    foreach line $lines {
        set fields [split $line ,]
        if {[lindex $fields 0] ne $row} {
            continue
        }
        if {[llength $fields] < 3} {
            fail "unparsed line: $line"
        }
        lassign $fields -> where value
        if {![regexp {^(\S+) sample (\d+)$} $where -> at sample]} {
            continue
        }
        if {![string is double -strict $value]} {
            fail "$row, $where: value '$value' is not a number"
        }
        if {$corner ne "" && $at ne $corner} {
            continue
        }
        if {$at ni $corners} {
            lappend corners $at
        }
        if {[dict exists $values $sample]} {
            fail "$row, sample $sample appears twice"
        }
        dict set values $sample [expr {double($value)}]
    }
    if {[llength $corners] > 1} {
        fail "$row has samples at [join $corners {, }]; name one with -corner"
    }
    if {![dict size $values]} {
        fail "no samples of $row[expr {$corner eq "" ? "" : " at $corner"}]"
    }
    return $values
}

proc lowest {values count} {
    set order [lsort -real -stride 2 -index 1 $values]
    set names {}
    foreach {sample value} [lrange $order 0 [expr {2 * $count - 1}]] {
        lappend names $sample
    }
    return $names
}

lassign $argv path first second
set corner ""
set count 5
foreach {option value} [lrange $argv 3 end] {
    switch -- $option {
        -corner {set corner $value}
        -lowest {
            if {![string is integer -strict $value] || $value < 1} {
                fail "-lowest takes a whole number, read '$value'"
            }
            set count $value
        }
        default {fail "unknown option $option"}
    }
}
if {$second eq "" || [llength $argv] % 2 == 0} {
    puts stderr "usage: correlate.tcl VALUES.CSV ROW ROW ?-corner NAME? ?-lowest N?"
    exit 2
}
if {[catch {open $path} channel]} {
    fail "cannot read $path"
}
set lines [split [string trim [read $channel]] \n]
close $channel
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "$path does not start with the header of spec/values.csv"
}

set x [samples [lrange $lines 1 end] $first $corner]
set y [samples [lrange $lines 1 end] $second $corner]
if {[lsort [dict keys $x]] ne [lsort [dict keys $y]]} {
    fail "$first and $second were not run on the same samples"
}
set n [dict size $x]
if {$n < 3} {
    fail "$n samples are too few for a correlation"
}

# pearson r about the means
set mean_x 0.0
set mean_y 0.0
dict for {sample value} $x {
    set mean_x [expr {$mean_x + $value / $n}]
    set mean_y [expr {$mean_y + [dict get $y $sample] / $n}]
}
set sxy 0.0
set sxx 0.0
set syy 0.0
dict for {sample value} $x {
    set dx [expr {$value - $mean_x}]
    set dy [expr {[dict get $y $sample] - $mean_y}]
    set sxy [expr {$sxy + $dx * $dy}]
    set sxx [expr {$sxx + $dx * $dx}]
    set syy [expr {$syy + $dy * $dy}]
}
foreach row [list $first $second] values [list $x $y] {
    if {[llength [lsort -unique -real [dict values $values]]] == 1} {
        fail "$row does not vary over the samples"
    }
}

set count [expr {min($count, $n)}]
set low_x [lowest $x $count]
set low_y [lowest $y $count]
set shared 0
foreach sample $low_x {
    if {$sample in $low_y} {
        incr shared
    }
}
puts "samples = $n"
foreach row [list $first $second] mean [list $mean_x $mean_y] sum [list $sxx $syy] {
    puts [format "%s: mean = %.5g, sigma = %.4g" $row $mean [expr {sqrt($sum / ($n - 1))}]]
}
puts [format "r = %.4f" [expr {$sxy / sqrt($sxx * $syy)}]]
puts "lowest $count of $first: [join $low_x { }]"
puts "lowest $count of $second: [join $low_y { }]"
puts "shared lowest = $shared"
