package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases schematic]
set scratch [file join $root build tests schematic]
file mkdir $scratch
lappend auto_path $root
package require fcsize

set pair_sizes {MN {12.5 2 5} MP {40 1 4}}

proc bytes {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# a scratch copy of a case
proc copy {name} {
    global cases scratch
    set path [file join $scratch $name]
    file copy -force [file join $cases $name] $path
    return $path
}

# the error message, and whether the file kept every byte
proc refused {name sizes} {
    global cases
    set path [copy $name]
    set status [catch {fcsize::schematic::write $path $sizes} message]
    return [list $status $message [expr {[bytes $path] eq [bytes [file join $cases $name]]}]]
}

test schematic-sizes {W, L and nf are written and nothing else changes} -body {
    set path [copy pair.sch]
    fcsize::schematic::write $path $pair_sizes
    expr {[bytes $path] eq [bytes [file join $cases pair_sized.sch]]}
} -result 1

test schematic-twice {a second run leaves the file byte-identical} -body {
    set path [copy pair.sch]
    fcsize::schematic::write $path $pair_sizes
    set first [bytes $path]
    fcsize::schematic::write $path $pair_sizes
    expr {[bytes $path] eq $first}
} -result 1

test schematic-text-lines {a text record whose lines look like an instance is left alone} -body {
    set path [copy text_lines.sch]
    fcsize::schematic::write $path $pair_sizes
    expr {[bytes $path] eq [bytes [file join $cases text_lines_sized.sch]]}
} -result 1

test schematic-absent {a sized device missing from the schematic is named} -body {
    refused pair.sch [dict merge $pair_sizes {MX {1 1 1}}]
} -match glob -result {1 {*MX is sized but is not in the schematic} 1}

test schematic-unsized {a device of the schematic left unsized is named} -body {
    refused pair.sch [dict remove $pair_sizes MP]
} -match glob -result {1 {*MP is in the schematic but is not sized} 1}

test schematic-unsized-order {the unsized device is named whichever of the two it is} -body {
    refused pair.sch [dict remove $pair_sizes MN]
} -match glob -result {1 {*MN is in the schematic but is not sized} 1}

test schematic-missing {a missing schematic fails} -body {
    fcsize::schematic::write [file join $scratch absent.sch] $pair_sizes
} -returnCodes error -match glob -result {*absent.sch: cannot be read}

test schematic-unclosed {braces that are never closed fail} -body {
    refused unclosed.sch $pair_sizes
} -match glob -result {1 {*unclosed.sch:10: braces are not closed} 1}

test schematic-short-record {an instance record with a field missing fails} -body {
    refused short_record.sch $pair_sizes
} -match glob -result {1 {*short_record.sch:9: instance record not understood} 1}

test schematic-twice-named {two devices of one name fail} -body {
    refused twice.sch $pair_sizes
} -match glob -result {1 {*MN appears twice} 1}

test schematic-no-nf {a device without an nf attribute fails} -body {
    refused no_nf.sch $pair_sizes
} -match glob -result {1 {*MP needs exactly one plain nf attribute} 1}

test schematic-two-nf {a device with two nf attributes fails} -body {
    refused two_nf.sch $pair_sizes
} -match glob -result {1 {*MP needs exactly one plain nf attribute} 1}

test schematic-zero-w {a width of zero is refused} -body {
    refused pair.sch [dict replace $pair_sizes MN {0 2 5}]
} -match glob -result {1 {MN: W = '0' is not a size} 1}

test schematic-fraction-nf {a fractional finger count is refused} -body {
    refused pair.sch [dict replace $pair_sizes MP {40 1 2.5}]
} -match glob -result {1 {MP: nf = '2.5' is not a size} 1}

test schematic-garbled-l {a length that is not a number is refused} -body {
    refused pair.sch [dict replace $pair_sizes MP {40 1u 4}]
} -match glob -result {1 {MP: L = '1u' is not a size} 1}

test schematic-two-values {a size without nf is refused} -body {
    refused pair.sch [dict replace $pair_sizes MP {40 1}]
} -match glob -result {1 {MP: sized with '40 1', not W, L and nf} 1}

cleanupTests
