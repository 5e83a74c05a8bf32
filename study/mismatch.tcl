#!/usr/bin/env tclsh
# least sample, mean and mean less three sigma of each figure over the mismatch runs of make crossings
# usage: tclsh study/mismatch.tcl CONFIG -benches "ac slew" ?-samples 100? DIR ...
# every sample is judged against the limit of its row, and the mean less three sigma against the
# bar of the figure's 3sigma row where the configuration has one

source [file join [file dirname [info script]] crossings.tcl]

namespace eval mismatch {}

proc mismatch::fail {message} {
    puts stderr "mismatch: $message"
    exit 1
}

# the bars of each figure: a dict of figure to rows (per-sample rows), limit and statistic bar
proc mismatch::bars {config benches} {
    lassign [crossings::config $config] corners specs
    set bars [dict create]
    foreach spec $specs {
        if {![dict exists $spec name] || ![dict exists $spec figure]} {
            error "a row of $config has no name or figure"
        }
        if {![dict exists $spec samples] || [dict get $spec samples] <= 0} {
            continue
        }
        set figure [dict get $spec figure]
        if {[lindex [split $figure .] 0] ni $benches} {
            continue
        }
        # swing_high is judged against vdd - 0.5 V, which a sample's place does not always give
        if {[dict get $spec name] in {swing_high swing_high_mc}} {
            error "the limit of [dict get $spec name] follows vdd, which this script does not take"
        }
        set limit [crossings::limit $spec 0]
        set key [expr {[dict exists $spec statistic] ? [dict get $spec statistic] : "each"}]
        if {$key ni {each 3sigma}} {
            continue
        }
        if {[dict exists $bars $figure $key]} {
            lassign [dict get $bars $figure $key] sense bound
            if {$sense ne [lindex $limit 0]} {
                error "rows of $figure bound it from both sides"
            }
            # the tighter bar of two rows
            if {($sense eq "min") == ([lindex $limit 1] > $bound)} {
                dict set bars $figure $key $limit
            }
        } else {
            dict set bars $figure $key $limit
        }
        if {$key eq "each"} {
            set names {}
            if {[dict exists $bars $figure rows]} {
                set names [dict get $bars $figure rows]
            }
            dict set bars $figure rows [lappend names [dict get $spec name]]
        }
    }
    dict for {figure bar} $bars {
        if {![dict exists $bar each]} {
            error "$figure has a 3sigma row but no row for each sample"
        }
        if {[dict exists $bar 3sigma] && [lindex [dict get $bar 3sigma] 0] ne [lindex [dict get $bar each] 0]} {
            error "the rows of $figure bound it from both sides"
        }
    }
    return $bars
}

# a sample's where ("ss_hot vcm=1.5 vdd=4.5 sample 26010012") as its place and sample number
proc mismatch::sample {text} {
    set words [split [string trim $text] " "]
    set index [lsearch -exact $words sample]
    if {$index < 1 || ![string is digit -strict [lindex $words $index+1]]} {
        return {}
    }
    set place [lreplace $words $index $index+1]
    crossings::where [join $place " "]
    return [list [join $place " "] [lindex $words $index+1]]
}

# the samples of each figure at each place: a dict of place to figure to sample to value
proc mismatch::collect {bars dirs} {
    set rows [dict create]
    dict for {figure bar} $bars {
        foreach row [dict get $bar rows] {
            dict set rows $row $figure
        }
    }
    set found [dict create]
    foreach dir $dirs {
        set path [file join $dir spec values.csv]
        foreach fields [crossings::values $path] {
            lassign $fields row text value unit netlist
            if {![dict exists $rows $row]} {
                continue
            }
            set parsed [sample $text]
            if {$parsed eq ""} {
                continue
            }
            lassign $parsed place id
            if {![string is double -strict $value]} {
                error "$path: $row at $text: value '$value' is not a number"
            }
            if {$netlist ne "layout"} {
                error "$path: $row at $text was run on the $netlist, not the extracted layout"
            }
            set figure [dict get $rows $row]
            if {[dict exists $found $place $figure $id]} {
                set earlier [dict get $found $place $figure $id]
                if {$earlier != $value} {
                    error "$path: $figure at $text is $value in $row and $earlier in another row or run"
                }
            }
            dict set found $place $figure $id $value
            dict set found $place units $figure $unit
        }
    }
    if {[dict size $found] == 0} {
        error "no mismatch sample in [join $dirs {, }]"
    }
    return $found
}

# four digits, trailing zeros kept
proc mismatch::number {value} {
    return [format %#.4g $value]
}

proc mismatch::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs two samples, not $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [list $mean $sigma [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# each figure at each place: a list of dicts with place, figure, unit, count, mean, sigma, edge
# (the sample nearest its limit), band (mean less or plus three sigma), sense, limit, statistic
# and misses
proc mismatch::judge {bars found least} {
    set judged {}
    dict for {place figures} $found {
        set benches {}
        set drawn {}
        dict for {figure samples} $figures {
            if {$figure ne "units"} {
                lappend benches [lindex [split $figure .] 0]
                lappend drawn {*}[dict keys $samples]
            }
        }
        set drawn [lsort -unique $drawn]
        dict for {figure bar} $bars {
            if {[lindex [split $figure .] 0] ni $benches} {
                continue
            }
            if {![dict exists $figures $figure]} {
                error "$place: no sample of $figure"
            }
            set samples [dict get $figures $figure]
            if {[dict size $samples] != [llength $drawn]} {
                error "$place: [dict size $samples] samples of $figure against [llength $drawn] drawn"
            }
            set count [dict size $samples]
            if {$count < $least} {
                error "$place: $count samples of $figure, fewer than $least"
            }
            lassign [statistics [dict values $samples]] mean sigma low high
            lassign [dict get $bar each] sense bound
            set edge [expr {$sense eq "min" ? $low : $high}]
            set band [expr {$sense eq "min" ? $mean - 3 * $sigma : $mean + 3 * $sigma}]
            set units [dict get $figures units $figure]
            set misses {}
            if {![crossings::meets [dict get $bar each] $edge]} {
                lappend misses "worst sample [number $edge] $units,\
                    [crossings::bound [dict get $bar each] $units]"
            }
            set statistic "-"
            if {[dict exists $bar 3sigma]} {
                set statistic [dict get $bar 3sigma]
                if {![crossings::meets $statistic $band]} {
                    lappend misses "3-sigma edge [number $band] $units,\
                        [crossings::bound $statistic $units]"
                }
            }
            lappend judged [dict create place $place figure $figure unit [dict get $figures units $figure] \
                count $count mean $mean sigma $sigma edge $edge band $band sense $sense \
                limit [dict get $bar each] statistic $statistic misses $misses]
        }
    }
    return $judged
}

proc mismatch::report {judged} {
    set lines {}
    set missed {}
    foreach entry $judged {
        dict with entry {}
        set bar "-"
        if {$statistic ne "-"} {
            set bar [number [lindex $statistic 1]]
        }
        lappend lines [list $place $figure $unit $count [number $edge] \
            [number $mean] [number $sigma] [number $band] \
            [number [lindex $limit 1]] $bar [expr {[llength $misses] ? "missed" : "met"}]]
        foreach miss $misses {
            lappend missed "$place: $figure, $miss"
        }
    }
    set header {place figure unit samples {worst sample} mean sigma {3-sigma edge} limit {3-sigma bar} status}
    return [list [crossings::table $header $lines] $missed]
}

proc mismatch::main {argv} {
    set benches {}
    set least 2
    set config ""
    set dirs {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -benches {set argv [lassign $argv benches]}
            -samples {set argv [lassign $argv least]}
            default {
                if {$config eq ""} {
                    set config $word
                } else {
                    lappend dirs $word
                }
            }
        }
    }
    if {$config eq "" || [llength $dirs] == 0 || [llength $benches] == 0} {
        fail "usage: tclsh study/mismatch.tcl CONFIG -benches \"ac slew\" ?-samples 100? DIR ..."
    }
    if {![string is integer -strict $least] || $least < 2} {
        fail "-samples '$least' is not a count of two or more"
    }
    if {[catch {
        set bars [bars $config $benches]
        report [judge $bars [collect $bars $dirs] $least]
    } result]} {
        fail $result
    }
    lassign $result table missed
    puts $table
    if {[llength $missed]} {
        puts ""
    }
    foreach miss $missed {
        puts "- missed at $miss"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "mismatch.tcl"} {
    mismatch::main $argv
}
