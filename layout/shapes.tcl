proc grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc option {options key default} {
    if {[dict exists $options $key]} {
        return [dict get $options $key]
    }
    return $default
}

proc mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc line2 {x y1 y2 {width 0.14}} {
    rect metal2 [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

proc union {boxes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach box $boxes {
        lassign $box left bottom right top
        set x1 [expr {min($x1, $left)}]
        set y1 [expr {min($y1, $bottom)}]
        set x2 [expr {max($x2, $right)}]
        set y2 [expr {max($y2, $top)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc centre_x {box} {
    return [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
}

# The generator's origin is not the device centre, so terminal shapes are
# read back from the saved .mag and kept relative to the bottom centre of
# the diffusion.
proc device {kind w l} {
    global out_dir shapes
    set key "$kind $w $l"
    if {[info exists shapes($key)]} {
        return $key
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${kind}fet_01v8 \
        w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 full_metal 0 viasrc 0 viadrn 0 viagate 0]
    load $cell
    save $out_dir/devices/$cell

    set handle [open $out_dir/devices/$cell.mag]
    set text [read $handle]
    close $handle
    set layer ""
    set diff {}; set contacts {}; set gate {}; set li {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] ne "rect"} continue
        set box {}
        foreach value [lrange $line 1 4] {
            lappend box [expr {$value * 0.005}]
        }
        switch -- $layer {
            ndiff - pdiff - nmos - pmos { lappend diff $box }
            ndiffc - pdiffc { lappend contacts $box }
            polycont { lappend gate $box }
            locali { lappend li $box }
        }
    }
    lassign [union $diff] dx1 dy1 dx2 dy2
    set dx [expr {-($dx1 + $dx2) / 2.0}]
    set dy [expr {-$dy1}]
    set contacts [lsort -real -index 0 $contacts]
    set shape [dict create cell $cell half_width [expr {($dx2 - $dx1) / 2.0}] origin [list $dx $dy]]

    # contact li1 of the left and right terminals
    foreach terminal {s d} contact [list [lindex $contacts 0] [lindex $contacts end]] {
        set parts [list $contact]
        foreach box $li {
            if {[lindex $box 0] == [lindex $contact 0] && [lindex $box 2] == [lindex $contact 2]} {
                lappend parts $box
            }
        }
        dict set shape $terminal [shift [union $parts] $dx $dy]
    }

    # gate contact li1
    lassign [lindex $gate 0] gx1 gy1 gx2 gy2
    set parts $gate
    foreach box $li {
        if {[lindex $box 1] >= $gy1 - 0.001 && [lindex $box 3] <= $gy2 + 0.001} {
            lappend parts $box
        }
    }
    dict set shape g [shift [union $parts] $dx $dy]
    set shapes($key) $shape
    return $key
}

proc widen {spans net x} {
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] x1 x2
        dict set spans $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
    return $spans
}

# first free track for each net in turn, 0.5 um between spans on one track
proc pack {order spans} {
    set tracks {}
    set assigned {}
    foreach net $order {
        if {![dict exists $spans $net]} continue
        lassign [dict get $spans $net] x1 x2
        set index 0
        while 1 {
            set free 1
            foreach other [option $tracks $index {}] {
                lassign $other o1 o2
                if {$x1 < $o2 + 0.5 && $x2 > $o1 - 0.5} { set free 0 }
            }
            if {$free} break
            incr index
        }
        dict lappend tracks $index [list $x1 $x2]
        dict set assigned $net [list $index $x1 $x2]
    }
    return $assigned
}

proc pin {name layer x1 y1 x2 y2 {index ""}} {
    rect $layer $x1 $y1 $x2 $y2
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    if {$index ne ""} {
        port make $index
    }
}
