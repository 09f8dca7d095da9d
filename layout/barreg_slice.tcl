# device sizes in um, as in the schematic
set pull_up_w 0.42
set pull_up_l 0.15
set pull_down_w 0.42
set pull_down_l 0.15
set pass_w 0.42
set pass_l 0.15
set read_access_w 0.52
set read_access_l 0.15
set read_data_w 0.52
set read_data_l 0.15
set precharge_w 0.84
set precharge_l 0.15
set keeper_inv_p_w 0.42
set keeper_inv_p_l 0.15
set keeper_inv_n_w 0.42
set keeper_inv_n_l 0.15
set weak_keeper_w 0.42
set weak_keeper_l 1.0
set strong_enable_w 0.64
set strong_enable_l 0.15
set strong_keeper_w 0.64
set strong_keeper_l 0.15
set nand_p_w 1.26
set nand_p_l 0.15
set nand_n_w 0.42
set nand_n_l 0.15

# column plan in um
set words 8
set slice_width 10.6
set well_edge 2.145
set wordline_y [dict create rwl_b 0.30 wwl 0.94 rwl_a 1.58]

# The vss line between lbl_a and lbl_b shields them from each other in the
# cells. Each cell's left ground contact has its own vss line, so that the
# pad row under the devices needs no ground rail.
set met2_x [dict create vdd 1.1 vss_left 3.36 wblb 4.6 wbl 5.95 lbl_a 7.5 vss 8.36 lbl_b 9.3 \
    far_a 2.1 nand_a 3.0 far_b 4.2 nand_b 5.0]

set out_dir build/layout
file mkdir $out_dir/devices
addpath $out_dir/devices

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
    rect metal2 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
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

    # contact li1 of source (left) and drain (right)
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

# x of each device centre: 0.27 um between diffusions, the n-well edge
# 0.18 um past the last pfet and 0.34 um clear of the first nfet
proc row_x {specs} {
    global shapes
    set placed {}
    set previous ""
    set right 0
    set well 0
    foreach spec $specs {
        lassign $spec name kind w l gate source drain
        set key [device $kind $w $l]
        set half [dict get $shapes($key) half_width]
        if {$previous eq ""} {
            set left 0.235
        } elseif {$previous eq "p" && $kind eq "n"} {
            set left [expr {$well + 0.34}]
        } else {
            set left [expr {$right + 0.27}]
        }
        set right [expr {$left + 2 * $half}]
        if {$kind eq "p"} {
            set well [expr {$right + 0.18}]
        }
        lappend placed [list $name $key [expr {$left + $half}] $gate $source $drain]
        set previous $kind
    }
    return [list $placed $well]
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

# One row of devices, gate contacts on top. Nets listed in down leave their
# contacts through li1 to metal1 tracks under the row; gates and the nets
# listed in up go through li1 to metal1 tracks above it, and gates on the
# nets in stack are left for the caller.
proc draw_row {y0 specs options} {
    global shapes
    set up [dict get $options up]
    set down [dict get $options down]
    set stack [option $options stack {}]
    set met2 [option $options met2 {}]
    set up_pitch [option $options up_pitch 0.40]
    lassign [row_x $specs] placed well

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
    set gate_top 0
    set stack_top 0
    set stack_x {}
    foreach device $placed {
        lassign $device name key cx gate
        set gate_box [dict get $shapes($key) g]
        set gate_top [expr {max($gate_top, $yb + [lindex $gate_box 3])}]
        if {$gate in $stack} {
            set stack_top [expr {max($stack_top, $yb + ([lindex $gate_box 1] + [lindex $gate_box 3]) / 2.0 + 0.13)}]
            lappend stack_x $cx
        }
    }

    # a track may run at gate level unless it passes a stacked gate's pad
    set up_count 0
    dict for {net track} $up_tracks {
        set up_count [expr {max($up_count, [lindex $track 0] + 1)}]
    }
    set level_y {}
    set y -1e9
    for {set index 0} {$index < $up_count} {incr index} {
        set y [expr {max($gate_top + 0.05, $y + $up_pitch)}]
        dict for {net track} $up_tracks {
            lassign $track level x1 x2
            if {$level != $index} continue
            foreach x $stack_x {
                if {$x > $x1 - 0.46 && $x < $x2 + 0.46} {
                    set y [expr {max($y, $stack_top + 0.27)}]
                }
            }
        }
        lappend level_y $y
    }
    set track_y {}
    dict for {net track} $up_tracks {
        dict set track_y $net [lindex $level_y [lindex $track 0]]
    }
    dict for {net track} $down_tracks {
        dict set track_y $net [expr {$y0 + 0.20 + [lindex $track 0] * 0.40}]
    }
    set result [dict create top [expr {$y + 0.20}] well $well track_y $track_y]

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

proc tap_row {y0 well_right} {
    global met2_x slice_width
    set y [expr {$y0 + 0.45}]
    rect nwell 0 $y0 $well_right [expr {$y0 + 0.9}]

    # n tap
    set x1 0.35
    set x2 [expr {$well_right - 0.35}]
    rect nsubdiff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    for {set x [expr {$x1 + 0.2}]} {$x < $x2 - 0.3} {set x [expr {$x + 0.5}]} {
        rect nsubdiffcont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    mcon [dict get $met2_x vdd] $y
    via1 [dict get $met2_x vdd] $y

    # p tap
    set x1 [expr {$well_right + 0.45}]
    set x2 [expr {$slice_width - 0.4}]
    rect psubdiff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    for {set x [expr {$x1 + 0.2}]} {$x < $x2 - 0.3} {set x [expr {$x + 0.5}]} {
        rect psubdiffcont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    foreach net {vss_left vss} {
        mcon [dict get $met2_x $net] $y
        via1 [dict get $met2_x $net] $y
    }
    return [expr {$y0 + 0.9}]
}

proc pin {name layer x1 y1 x2 y2 {index ""}} {
    rect $layer $x1 $y1 $x2 $y2
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    if {$index ne ""} {
        port make $index
    }
}

# every device is generated before the top cell is opened
foreach size [list [list p $pull_up_w $pull_up_l] [list n $pull_down_w $pull_down_l] [list n $pass_w $pass_l] \
        [list n $read_access_w $read_access_l] [list n $read_data_w $read_data_l] \
        [list p $precharge_w $precharge_l] [list p $keeper_inv_p_w $keeper_inv_p_l] \
        [list n $keeper_inv_n_w $keeper_inv_n_l] [list p $weak_keeper_w $weak_keeper_l] \
        [list p $strong_enable_w $strong_enable_l] [list p $strong_keeper_w $strong_keeper_l] \
        [list p $nand_p_w $nand_p_l] [list n $nand_n_w $nand_n_l]] {
    device {*}$size
}

cellname create barreg_slice
load barreg_slice
units internal
snap internal

# bottom taps
set bottom -0.9
set y [tap_row $bottom $well_edge]

# bit cells, all in one orientation
set cell_specs [list \
    [list pu_qb p $pull_up_w $pull_up_l q qb vdd] \
    [list pu_q p $pull_up_w $pull_up_l qb vdd q] \
    [list pd_q n $pull_down_w $pull_down_l qb q vss_left] \
    [list pd_qb n $pull_down_w $pull_down_l q vss_left qb] \
    [list pg_qb n $pass_w $pass_l wwl qb wblb] \
    [list pg_q n $pass_w $pass_l wwl wbl q] \
    [list ra_acc n $read_access_w $read_access_l rwl_a lbl_a sa] \
    [list ra_dat n $read_data_w $read_data_l q sa vss] \
    [list rb_dat n $read_data_w $read_data_l q vss sb] \
    [list rb_acc n $read_access_w $read_access_l rwl_b sb lbl_b]]
set cell_options [dict create up {qb q} down {vdd vss_left wblb wbl lbl_a vss lbl_b} stack {wwl rwl_a rwl_b} \
    up_pitch 0.37 met2 [dict filter $met2_x key vdd vss_left vss wbl wblb lbl_a lbl_b]]

set cells_bottom $y
for {set word 0} {$word < $words} {incr word} {
    set cell [draw_row $y $cell_specs $cell_options]
    rect nwell 0 $y $well_edge [dict get $cell top]

    # wordlines on metal3, with stacked vias down to the gates
    dict for {net offset} $wordline_y {
        set ty [expr {$y + $offset}]
        dict set line_y $net $ty
        rect metal3 0 [expr {$ty - 0.17}] $slice_width [expr {$ty + 0.17}]
    }
    set left [dict get $cell gate pg_qb]
    set right [dict get $cell gate pg_q]
    rect locali [lindex $left 0] [lindex $left 1] [lindex $right 2] [lindex $right 3]
    foreach {net gate_box x} [list wwl $left [expr {([lindex $left 2] + [lindex $right 0]) / 2.0}] \
            rwl_a [dict get $cell gate ra_acc] {} rwl_b [dict get $cell gate rb_acc] {}] {
        if {$x eq ""} { set x [centre_x $gate_box] }
        set gy [expr {([lindex $gate_box 1] + [lindex $gate_box 3]) / 2.0}]
        set ty [dict get $line_y $net]
        mcon $x $gy
        via1 $x $gy
        rect metal2 [expr {$x - 0.14}] [expr {min($gy, $ty)}] [expr {$x + 0.14}] [expr {max($gy, $ty)}]
        via2 $x $ty
    }
    set y [dict get $cell top]
}
set cells_top $y
set row_pitch [expr {($cells_top - $cells_bottom) / $words}]

# local bitline heads, port a under port b
set head_specs [list \
    [list kinv_p p $keeper_inv_p_w $keeper_inv_p_l lbl kb vdd] \
    [list sen p $strong_enable_w $strong_enable_l slow_n vdd ks] \
    [list skeep p $strong_keeper_w $strong_keeper_l kb ks lbl] \
    [list keep p $weak_keeper_w $weak_keeper_l kb lbl vdd] \
    [list pre p $precharge_w $precharge_l pre vdd lbl] \
    [list kinv_n n $keeper_inv_n_w $keeper_inv_n_l lbl kb vss]]
foreach device [lindex [row_x $head_specs] 0] {
    lassign $device name key cx
    if {$name eq "sen"} { dict set met2_x slow_n $cx }
    if {$name eq "pre"} { dict set met2_x pre $cx }
}
foreach port {a b} {
    set specs {}
    foreach spec $head_specs {
        set renamed {}
        foreach field $spec {
            if {$field in {lbl kb ks}} { set field ${field}_$port }
            lappend renamed $field
        }
        lappend specs $renamed
    }
    set options [dict create up [list lbl_$port kb_$port slow_n pre] down {vdd vss} \
        met2 [dict filter $met2_x key lbl_$port slow_n pre vdd vss]]
    set head [draw_row $y $specs $options]
    rect nwell 0 $y [dict get $head well] [dict get $head top]
    if {$port eq "a"} { set head_y [dict get $head track_y] }
    set y [dict get $head top]
}

# high-skew nand2s, with the far inputs' tracks between lbl_a and lbl_b
set nand_specs [list \
    [list na_p1 p $nand_p_w $nand_p_l lbl_a nand_a vdd] \
    [list na_p2 p $nand_p_w $nand_p_l far_a vdd nand_a] \
    [list nb_p1 p $nand_p_w $nand_p_l lbl_b nand_b vdd] \
    [list nb_p2 p $nand_p_w $nand_p_l far_b vdd nand_b] \
    [list na_n2 n $nand_n_w $nand_n_l far_a vss na] \
    [list na_n1 n $nand_n_w $nand_n_l lbl_a na nand_a] \
    [list nb_n1 n $nand_n_w $nand_n_l lbl_b nand_b nb] \
    [list nb_n2 n $nand_n_w $nand_n_l far_b nb vss]]
set nand_options [dict create up {lbl_a far_a far_b lbl_b} down {vdd vss nand_a nand_b} \
    met2 [dict filter $met2_x key vdd vss lbl_a lbl_b far_a far_b nand_a nand_b]]
set nand [draw_row $y $nand_specs $nand_options]
rect nwell 0 $y [dict get $nand well] [dict get $nand top]
set nand_y [dict get $nand track_y]
set y [dict get $nand top]

# top taps
set top [tap_row $y [dict get $nand well]]

# metal2 lines
line2 [dict get $met2_x vdd] $bottom $top 0.26
line2 [dict get $met2_x vss] $bottom $top 0.26
line2 [dict get $met2_x vss_left] $bottom $cells_top 0.26
line2 [dict get $met2_x wbl] $bottom $cells_top
line2 [dict get $met2_x wblb] $bottom $cells_top
line2 [dict get $met2_x lbl_a] $cells_bottom [dict get $nand_y lbl_a]
line2 [dict get $met2_x lbl_b] $cells_bottom [dict get $nand_y lbl_b]
line2 [dict get $met2_x slow_n] [dict get $head_y slow_n] $top
line2 [dict get $met2_x pre] [dict get $head_y pre] $top
foreach net {far_a far_b nand_a nand_b} {
    line2 [dict get $met2_x $net] [dict get $nand_y $net] $top
}

# ports in the order of the schematic
set index 1
foreach net {rwl_a rwl_b wwl} {
    for {set word 0} {$word < $words} {incr word} {
        set ty [expr {$cells_bottom + $word * $row_pitch + [dict get $wordline_y $net]}]
        pin $net$word metal3 0 [expr {$ty - 0.17}] 0.4 [expr {$ty + 0.17}] $index
        incr index
    }
}
foreach net {wbl wblb} {
    set x [dict get $met2_x $net]
    pin $net metal2 [expr {$x - 0.07}] $bottom [expr {$x + 0.07}] [expr {$bottom + 0.3}] $index
    incr index
}
foreach {net name} {far_a lbl_a_far far_b lbl_b_far pre pre slow_n slow_n nand_a nand_a nand_b nand_b} {
    set x [dict get $met2_x $net]
    pin $name metal2 [expr {$x - 0.07}] [expr {$top - 0.3}] [expr {$x + 0.07}] $top $index
    incr index
}
foreach net {vdd vss} {
    set x [dict get $met2_x $net]
    pin $net metal2 [expr {$x - 0.13}] [expr {$top - 0.3}] [expr {$x + 0.13}] $top $index
    incr index
}

# inner nets that benches probe
foreach net {lbl_a lbl_b} {
    set x [dict get $met2_x $net]
    pin $net metal2 [expr {$x - 0.07}] [expr {$cells_bottom + 0.8}] [expr {$x + 0.07}] [expr {$cells_bottom + 1.1}]
}

puts [format "barreg_slice: %.3f x %.3f um, cell %.3f x %.3f um" \
    $slice_width [expr {$top - $bottom}] $slice_width $row_pitch]
select top cell
gds write $out_dir/barreg_slice.gds
quit -noprompt
