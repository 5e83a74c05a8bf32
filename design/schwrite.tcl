# write an xschem schematic from a device table, one label on every terminal

proc sch_device {chan index dev} {
    lassign $dev name type drain gate source bulk w l nf
    set x [expr {200 + 260 * ($index % 8)}]
    set y [expr {-200 - 200 * ($index / 8)}]
    if {$type eq "n"} {
        set sym sky130_fd_pr/nfet_g5v0d10v5.sym
        set model nfet_g5v0d10v5
    } else {
        set sym sky130_fd_pr/pfet_g5v0d10v5.sym
        set model pfet_g5v0d10v5
    }
    puts $chan "C \{$sym\} $x $y 0 0 \{name=$name W=$w L=$l nf=$nf mult=1 model=$model spiceprefix=X\}"
    # the pfet symbol has its source at the top
    set top $drain
    set bottom $source
    if {$type eq "p"} {
        set top $source
        set bottom $drain
    }
    foreach {dx dy net flip} [list 20 -30 $top 1 -20 0 $gate 0 20 30 $bottom 1 20 0 $bulk 1] {
        set px [expr {$x + $dx}]
        set py [expr {$y + $dy}]
        puts $chan "C \{devices/lab_pin.sym\} $px $py 0 $flip \{name=l_${name}_$dx$dy lab=$net\}"
    }
}

proc sch_write {path devices ports title} {
    set tmp $path.tmp
    set chan [open $tmp w]
    puts $chan "v \{xschem version=3.4.5 file_version=1.2\}"
    puts $chan "G \{\}"
    puts $chan "K \{\}"
    puts $chan "V \{\}"
    puts $chan "S \{\}"
    puts $chan "E \{\}"
    puts $chan "T \{$title\} 200 -80 0 0 0.4 0.4 \{\}"
    set y -40
    foreach {port dir} $ports {
        puts $chan "C \{devices/${dir}pin.sym\} 100 [incr y 20] 0 0 \{name=p_$port lab=$port\}"
    }
    set index 0
    foreach dev $devices {
        sch_device $chan $index $dev
        incr index
    }
    close $chan
    file rename -force $tmp $path
}
