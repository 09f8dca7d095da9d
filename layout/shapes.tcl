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

# Contacts, li1 points and metal1 tracks of one row of placed devices, and the
# row's base above its down tracks: groups, up_points, down_points, up_tracks,
# down_tracks and yb.
proc row_plan {placed up down met2 y0} {
    global shapes
    # contacts, neighbours on one net joined by a bar
    set groups {}
    set count [llength $placed]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $placed $i] name key cx gate source drain
        set shape $shapes($key)
        set source_box [shift [dict get $shape s] $cx 0]
        set drain_box [shift [dict get $shape d] $cx 0]
        set gate_box [shift [dict get $shape g] $cx 0]
        set last [lindex $groups end]
        if {$i > 0 && [lindex $last 0] eq "contact" && [lindex $last 1] eq $source && [lindex $last 5] eq "d"} {
            set groups [lreplace $groups end end [list bar $source $i [lindex $last 3] $source_box]]
        } else {
            lappend groups [list contact $source $i $source_box $gate_box s]
        }
        lappend groups [list contact $drain $i $drain_box $gate_box d]
    }

    # Where a lone contact goes up, its li1 strip runs 0.175 um clear of
    # the device's own gate contact.
    set up_points {}
    set down_points {}
    foreach group $groups {
        lassign $group type net
        if {$type eq "bar"} {
            lassign $group type net index left_box right_box
            set x [expr {([lindex $left_box 0] + [lindex $right_box 2]) / 2.0}]
        } else {
            lassign $group type net index box gate_box side
            if {$net ni $up} {
                set x [centre_x $box]
            } elseif {$side eq "s"} {
                set x [expr {[lindex $gate_box 0] - 0.26}]
            } else {
                set x [expr {[lindex $gate_box 2] + 0.26}]
            }
        }
        if {$net in $up} {
            lappend up_points [list $net $x $group]
        } elseif {$net in $down} {
            lappend down_points [list $net $x $group]
        }
    }
    foreach device $placed {
        lassign $device name key cx gate
        if {$gate in $up} {
            lappend up_points [list $gate $cx [list gate $name]]
        }
    }

    # tracks
    set up_spans {}
    foreach point $up_points {
        set up_spans [widen $up_spans [lindex $point 0] [lindex $point 1]]
    }
    set down_spans {}
    foreach point $down_points {
        set down_spans [widen $down_spans [lindex $point 0] [lindex $point 1]]
    }
    dict for {net x} $met2 {
        if {$net in $up} {
            set up_spans [widen $up_spans $net $x]
        } elseif {$net in $down} {
            set down_spans [widen $down_spans $net $x]
        }
    }
    set up_tracks [pack $up $up_spans]
    set down_tracks [pack $down $down_spans]

    # heights
    set down_count 0
    dict for {net track} $down_tracks {
        set down_count [expr {max($down_count, [lindex $track 0] + 1)}]
    }
    set yb [expr {$y0 + 0.20 + ($down_count - 1) * 0.40 + 0.25}]
    return [dict create groups $groups up_points $up_points down_points $down_points \
        up_tracks $up_tracks down_tracks $down_tracks yb $yb]
}

# The row's devices, contact bars, li1 points and metal1 tracks, as row_plan
# laid them out; returns result with the gate boxes added.
proc draw_plan {placed plan met2 track_y result} {
    global shapes
    dict with plan {}

    # devices
    foreach device $placed {
        lassign $device name key cx
        lassign [dict get $shapes($key) origin] dx dy
        box values 0 0 0 0
        getcell [dict get $shapes($key) cell] child 0 0 parent [grid [expr {$cx + $dx}]] [grid [expr {$yb + $dy}]]
        dict set result gate $name [shift [dict get $shapes($key) g] $cx $yb]
    }

    # bars
    foreach group $groups {
        if {[lindex $group 0] ne "bar"} continue
        lassign $group type net index left_box right_box
        rect locali [lindex $left_box 0] [expr {$yb + max([lindex $left_box 1], [lindex $right_box 1])}] \
            [lindex $right_box 2] [expr {$yb + min([lindex $left_box 3], [lindex $right_box 3])}]
    }

    # li1 up
    foreach point $up_points {
        lassign $point net x group
        set ty [dict get $track_y $net]
        set type [lindex $group 0]
        if {$type eq "gate"} {
            set gate_box [dict get $result gate [lindex $group 1]]
            rect locali [lindex $gate_box 0] [lindex $gate_box 1] [lindex $gate_box 2] [expr {$ty + 0.085}]
        } elseif {$type eq "bar"} {
            lassign [lindex $group 3] x1 y1 x2 y2
            lassign [lindex $group 4] x3 y3 x4 y4
            rect locali [expr {$x - 0.085}] [expr {$yb + max($y1, $y3)}] [expr {$x + 0.085}] [expr {$ty + 0.085}]
            # fill beside the taller contact too, or li1 leaves a narrow slot
            rect locali $x1 [expr {$yb + $y1}] [expr {$x + 0.085}] [expr {$yb + $y2}]
            rect locali [expr {$x - 0.085}] [expr {$yb + $y3}] $x4 [expr {$yb + $y4}]
        } else {
            lassign [shift [lindex $group 3] 0 $yb] x1 y1 x2 y2
            rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] [expr {$ty + 0.085}]
            rect locali [expr {min($x - 0.085, $x1)}] $y1 [expr {max($x + 0.085, $x2)}] $y2
        }
        mcon $x $ty
    }

    # li1 down
    foreach point $down_points {
        lassign $point net x group
        set ty [dict get $track_y $net]
        set y2 [expr {$yb + [lindex $group 3 1] + 0.17}]
        if {[lindex $group 0] eq "bar"} {
            set y2 [expr {max($y2, $yb + [lindex $group 4 1] + 0.17)}]
        }
        rect locali [expr {$x - 0.085}] [expr {$ty - 0.085}] [expr {$x + 0.085}] $y2
        mcon $x $ty
    }

    # metal1 tracks and their vias to metal2
    foreach tracks [list $up_tracks $down_tracks] {
        dict for {net track} $tracks {
            lassign $track index x1 x2
            set ty [dict get $track_y $net]
            rect metal1 [expr {$x1 - 0.145}] [expr {$ty - 0.115}] [expr {$x2 + 0.145}] [expr {$ty + 0.115}]
            if {[dict exists $met2 $net]} {
                via1 [dict get $met2 $net] $ty
            }
        }
    }
    return $result
}
