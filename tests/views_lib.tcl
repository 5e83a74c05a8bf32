# pin lists of a symbol, a schematic and a netlist, for the symbol view test

proc read_text {path} {
    set chan [open $path]
    set text [read $chan]
    close $chan
    return $text
}

proc symbol_pins {path} {
    set pins {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^B 5 .*\{name=(\S+) dir=} $line -> pin]} {
            lappend pins $pin
        }
    }
    if {![llength $pins]} {
        error "no pins in $path"
    }
    return $pins
}

proc schematic_ports {path} {
    set ports {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^C \{devices/(?:i|o|io)pin\.sym\} .*lab=([^\s\}]+)} $line -> port]} {
            lappend ports $port
        }
    }
    if {![llength $ports]} {
        error "no ports in $path"
    }
    return $ports
}

proc netlist_ports {path cell} {
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> ports]} {
            return [string trim $ports]
        }
    }
    error "no subcircuit $cell in $path"
}

# symbols that a schematic instantiates
proc schematic_symbols {path} {
    set symbols {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^C \{([^\}]+)\}} $line -> symbol]} {
            lappend symbols $symbol
        }
    }
    return [lsort -unique $symbols]
}

# empty when symbol, schematic and netlist agree, else the first disagreement
proc pin_mismatch {symbol schematic netlist cell} {
    set pins [symbol_pins $symbol]
    set ports [schematic_ports $schematic]
    set order [netlist_ports $netlist $cell]
    if {[lsort $pins] ne [lsort $ports]} {
        return "symbol pins {$pins} differ from schematic ports {$ports}"
    }
    if {$pins ne $order} {
        return "symbol pin order {$pins} differs from the netlist's {$order}"
    }
    return ""
}
