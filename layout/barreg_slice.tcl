source layout/shapes.tcl

# device sizes come from the schematic
proc schematic_size {file device} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[lindex $line 0] ne $device} continue
        if {[regexp {\sw=([0-9.]+)} $line -> w] && [regexp {\sl=([0-9.]+)} $line -> l]} {
            return [list $w $l]
        }
    }
    error "no w and l for $device in $file"
}

set sizes [dict create]
foreach {file devices} {
    spice/barreg_bitcell.spice {xpu_q xpu_qb xpd_q xpd_qb xpg_q xpg_qb xra_acc xra_dat xrb_acc xrb_dat}
    spice/barreg_localbl.spice {xpre xkinv_p xkinv_n xkeep xsen xskeep}
    spice/barreg_slice.spice {xna_p1 xna_p2 xna_n1 xna_n2 xnb_p1 xnb_p2 xnb_n1 xnb_n2}
} {
    foreach device $devices {
        dict set sizes $device [schematic_size $file $device]
    }
}

proc size {device} {
    global sizes
    return [dict get $sizes $device]
}

# column plan in um
set words 8
set row_pitch 1.95
set wordline_y [dict create rwl_b 0.325 rwl_a 0.975 wwl 1.625]

set out_dir build/layout
file mkdir $out_dir/devices
addpath $out_dir/devices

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
            set left 0.30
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

    set plan [row_plan $placed $up $down $met2 $y0]
    dict with plan {}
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

    return [draw_plan $placed $plan $met2 $track_y $result]
}

# Strip of series devices on one diffusion. Items alternate terminals
# {net contacted} and gates {net w l side}, side T or B for the gate pad.
# Gates are 0.28 um apart, contacted or not (0.325 um where the width
# steps), so pads on neighbouring gates must alternate sides.
proc terminal_width {items i} {
    set count [llength $items]
    if {$i == 0 || $i == $count - 1} {
        return 0.285
    }
    # a step in width needs 0.25 um of the wider diffusion and 0.075 um to the narrower gate
    if {[lindex $items $i-1 1] != [lindex $items $i+1 1]} {
        return 0.325
    }
    return 0.28
}

proc strip_x {x0 items} {
    set x $x0
    set result {}
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        if {$i % 2 == 0} {
            set width [terminal_width $items $i]
            if {$i == 0} {
                lappend result [expr {$x + 0.145}]
            } elseif {$i == $count - 1} {
                lappend result [expr {$x + 0.14}]
            } else {
                # centre on the 5 nm grid
                lappend result [expr {$x + floor($width * 100.0) / 200.0}]
            }
            set x [expr {$x + $width}]
        } else {
            set l [lindex $item 2]
            lappend result [expr {$x + $l / 2.0}]
            set x [expr {$x + $l}]
        }
    }
    lappend result $x
    return $result
}

proc pad {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

proc draw_strip {kind x0 yc items pad_y} {
    set xs [strip_x $x0 $items]
    set count [llength $items]
    set diff ${kind}diff
    set device [expr {$kind eq "n" ? "nmos" : "pmos"}]
    set contact ${kind}diffc
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        set x [lindex $xs $i]
        if {$i % 2 == 1} {
            lassign $item net w l side
            set h [expr {$w / 2.0}]
            rect $device [expr {$x - $l / 2.0}] [expr {$yc - $h}] [expr {$x + $l / 2.0}] [expr {$yc + $h}]
            rect poly [expr {$x - $l / 2.0}] [expr {$yc - $h - 0.13}] [expr {$x + $l / 2.0}] [expr {$yc + $h + 0.13}]
            set py [dict get $pad_y $side]
            if {$side eq "T"} {
                rect poly [expr {$x - $l / 2.0}] [expr {$yc + $h}] [expr {$x + $l / 2.0}] $py
            } else {
                rect poly [expr {$x - $l / 2.0}] $py [expr {$x + $l / 2.0}] [expr {$yc - $h}]
            }
            pad $x $py
            continue
        }

        # terminal, the diffusion steps at its centre where the gates differ
        set left_w ""; set right_w ""
        if {$i > 0} { set left_w [lindex $items $i-1 1] }
        if {$i < $count - 1} { set right_w [lindex $items $i+1 1] }
        if {$left_w eq ""} { set left_w $right_w }
        if {$right_w eq ""} { set right_w $left_w }
        set width [terminal_width $items $i]
        if {$i == 0} {
            set left_x [expr {$x - 0.145}]
        } elseif {$i == $count - 1} {
            set left_x [expr {$x - 0.14}]
        } else {
            set left_x [expr {$x - floor($width * 100.0) / 200.0}]
        }
        set right_x [expr {$left_x + $width}]
        set step $x
        if {$left_w > $right_w} {
            set step [expr {$left_x + 0.25}]
        } elseif {$right_w > $left_w} {
            set step [expr {$right_x - 0.25}]
        }
        rect $diff $left_x [expr {$yc - $left_w / 2.0}] $step [expr {$yc + $left_w / 2.0}]
        rect $diff $step [expr {$yc - $right_w / 2.0}] $right_x [expr {$yc + $right_w / 2.0}]
        if {[lindex $item 1]} {
            set h [expr {min($left_w, $right_w) / 2.0 - 0.06}]
            rect $contact [expr {$x - 0.085}] [expr {$yc - $h}] [expr {$x + 0.085}] [expr {$yc + $h}]
            rect locali [expr {$x - 0.085}] [expr {$yc - $h - 0.08}] [expr {$x + 0.085}] [expr {$yc + $h + 0.08}]
        }
    }
    return $xs
}

proc via1_flat {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc mcon_only {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# The mcon sits 0.03 um towards the track, so that the metal1 has its
# 0.06 um end enclosure without coming near the other track.
proc contact_to_track {x y track} {
    set sign [expr {$track > $y ? 1 : -1}]
    set cy [expr {$y + 0.03 * $sign}]
    rect locali [expr {$x - 0.085}] [expr {$cy - 0.085}] [expr {$x + 0.085}] [expr {$cy + 0.085}]
    rect viali [expr {$x - 0.085}] [expr {$cy - 0.085}] [expr {$x + 0.085}] [expr {$cy + 0.085}]
    set near [expr {$cy - 0.145 * $sign}]
    set far [expr {$track + 0.07 * $sign}]
    rect metal1 [expr {$x - 0.115}] [expr {min($near, $far)}] [expr {$x + 0.115}] [expr {max($near, $far)}]
}

proc line1_v {x y1 y2} {
    rect metal1 [expr {$x - 0.07}] [expr {min($y1, $y2)}] [expr {$x + 0.07}] [expr {max($y1, $y2)}]
}

proc line1_h {y x1 x2} {
    rect metal1 [expr {min($x1, $x2)}] [expr {$y - 0.07}] [expr {max($x1, $x2)}] [expr {$y + 0.07}]
}

# strips of the bit cell, the pull-up pair in the shared n-well at x = 0
set pull_up_strip [list {q 1} [list qb {*}[size xpu_q] B] {vdd 1} [list q {*}[size xpu_qb] T] {qb 1}]
set port_b_strip [list {lbl_b 1} [list rwl_b {*}[size xrb_acc] B] {sb 0} [list q {*}[size xrb_dat] T] \
    {vss 1} [list qb {*}[size xpd_q] B] {q 1} [list wwl {*}[size xpg_q] T] {wbl 1}]
set port_a_strip [list {wblb 1} [list wwl {*}[size xpg_qb] T] {qb 1} [list q {*}[size xpd_qb] B] \
    {vss 1} [list q {*}[size xra_dat] B] {sa 0} [list rwl_a {*}[size xra_acc] T] {lbl_a 1}]

# Gate pads sit 0.675 um either side of the diffusion centre, and need 0.25 um
# of poly neck off the widest diffusion so that they clear the next gate's end.
foreach item [concat $pull_up_strip $port_b_strip $port_a_strip] {
    if {[llength $item] == 4 && [lindex $item 1] / 2.0 + 0.25 > 0.675 - 0.165 + 1e-6} {
        error "bit cell: a [lindex $item 1] um device leaves no room for the gate pads at a $row_pitch um row pitch"
    }
}

set pull_up_x0 0.18
set well_edge [expr {[lindex [strip_x $pull_up_x0 $pull_up_strip] end] + 0.18}]
set port_b_x0 [expr {$well_edge + 0.34}]
set port_a_x0 [expr {[lindex [strip_x $port_b_x0 $port_b_strip] end] + 0.27}]
set pull_up_xs [strip_x $pull_up_x0 $pull_up_strip]
set port_b_xs [strip_x $port_b_x0 $port_b_strip]
set port_a_xs [strip_x $port_a_x0 $port_a_strip]
set slice_width [expr {[lindex $port_a_xs end] + 0.265}]

set met2_x [dict create vdd [lindex $pull_up_xs 2] lbl_b [lindex $port_b_xs 0] vss [lindex $port_b_xs 4] \
    wbl [lindex $port_b_xs 8] wblb [lindex $port_a_xs 0] vss_a [lindex $port_a_xs 4] lbl_a [lindex $port_a_xs 8] \
    shield [expr {$slice_width - 0.07}]]
set free_x [dict create rwl_b [lindex $port_b_xs 2] wwl [lindex $port_b_xs 6] qb [lindex $port_a_xs 2] \
    rwl_a [lindex $port_a_xs 6]]

proc bitcell {y0} {
    global pull_up_strip port_b_strip port_a_strip pull_up_x0 port_b_x0 port_a_x0
    global well_edge slice_width row_pitch wordline_y met2_x free_x
    set yc [expr {$y0 + $row_pitch / 2.0}]
    set top [expr {$yc + 0.675}]
    set bottom [expr {$yc - 0.675}]
    set pad_y [dict create T $top B $bottom]
    set upper [expr {$yc + 0.345}]
    set lower [expr {$yc - 0.345}]

    set pu [draw_strip p $pull_up_x0 $yc $pull_up_strip $pad_y]
    set pb [draw_strip n $port_b_x0 $yc $port_b_strip $pad_y]
    set pa [draw_strip n $port_a_x0 $yc $port_a_strip $pad_y]
    rect nwell 0 $y0 $well_edge [expr {$y0 + $row_pitch}]

    # supplies and bitlines to metal2
    foreach x [list [lindex $pu 2] [lindex $pb 0] [lindex $pb 4] [lindex $pb 8] \
            [lindex $pa 0] [lindex $pa 4]] {
        mcon_only $x $yc
        via1_flat $x $yc
    }

    # lbl_a lands narrow, leaving room for a metal1 vss shield on the boundary
    set x [lindex $pa 8]
    rect locali [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
    rect viali [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
    rect metal1 [expr {$x - 0.13}] [expr {$yc - 0.16}] [expr {$x + 0.13}] [expr {$yc + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$yc - 0.16}] [expr {$x + 0.13}] [expr {$yc + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$yc - 0.13}] [expr {$x + 0.13}] [expr {$yc + 0.13}]
    rect metal1 [expr {$slice_width - 0.14}] $y0 $slice_width [expr {$y0 + $row_pitch}]

    # q on the upper track
    set sa_x [lindex $pa 6]
    line1_h $upper [expr {[lindex $pu 0] - 0.07}] [expr {$sa_x + 0.07}]
    foreach x [list [lindex $pu 0] [lindex $pb 6]] {
        contact_to_track $x $yc $upper
    }
    foreach x [list [lindex $pu 3] [lindex $pb 3]] {
        mcon_only $x $top
        line1_v $x $top $upper
    }
    # both gates of q in port a's strip share one pad below it
    set left [lindex $pa 3]
    set right [lindex $pa 5]
    rect poly [expr {$left - 0.165}] [expr {$bottom - 0.165}] [expr {$right + 0.165}] [expr {$bottom + 0.165}]
    rect locali [expr {$left - 0.165}] [expr {$bottom - 0.085}] [expr {$sa_x + 0.085}] [expr {$bottom + 0.085}]
    mcon_only $sa_x $bottom
    line1_v $sa_x $bottom $upper

    # qb on the lower track
    line1_h $lower [expr {[lindex $pu 1] - 0.07}] [expr {[lindex $pa 2] + 0.07}]
    foreach x [list [lindex $pu 4] [lindex $pa 2]] {
        contact_to_track $x $yc $lower
    }
    foreach x [list [lindex $pu 1] [lindex $pb 5]] {
        mcon_only $x $bottom
        line1_v $x $bottom $lower
    }

    # Wordlines on metal3, with stacked vias down to the pads. The metal2
    # stubs sit over nodes that have no metal2 line, and the two pass gates
    # share one pad bridged in poly over the gap between the strips.
    dict for {net offset} $wordline_y {
        set ty [expr {$y0 + $offset}]
        rect metal3 0 [expr {$ty - 0.165}] $slice_width [expr {$ty + 0.165}]
    }
    set wwl_left [lindex $pb 7]
    set wwl_right [lindex $pa 1]
    rect poly [expr {$wwl_left - 0.165}] [expr {$top - 0.165}] [expr {$wwl_right + 0.165}] [expr {$top + 0.165}]
    foreach {net gate_x via_y} [list rwl_b [lindex $pb 1] [expr {$bottom - 0.05}] \
            wwl [lindex $pb 7] [expr {$top + 0.07}] rwl_a [lindex $pa 7] [expr {$top + 0.07}]] {
        set x [dict get $free_x $net]
        set py [expr {$net eq "rwl_b" ? $bottom : $top}]
        rect locali [expr {min($x, $gate_x) - 0.085}] [expr {$py - 0.085}] [expr {max($x, $gate_x) + 0.085}] [expr {$py + 0.085}]
        mcon_only $x $py
        via1_flat $x $via_y
        set ty [expr {$y0 + [dict get $wordline_y $net]}]
        rect metal2 [expr {$x - 0.13}] [expr {min($via_y, $ty)}] [expr {$x + 0.13}] [expr {max($via_y, $ty)}]
        via2 $x $ty
    }
}

# taps, with a metal2 strap from vss to the boundary shield where asked
proc tap_row {y0 well_right {strap 0}} {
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
    foreach net {vss vss_a} {
        set x [dict get $met2_x $net]
        if {$x - 0.145 < $x1} continue
        mcon $x $y
        via1 $x $y
    }
    if {$strap} {
        rect metal2 [dict get $met2_x vss_a] [expr {$y - 0.14}] $slice_width [expr {$y + 0.14}]
        rect metal1 [dict get $met2_x vss_a] [expr {$y - 0.115}] $slice_width [expr {$y + 0.115}]
        rect metal1 [expr {$slice_width - 0.14}] $y0 $slice_width [expr {$y0 + 0.9}]
    }
    return [expr {$y0 + 0.9}]
}

# local bitline head of one port, all but the precharge in one row
proc head_row {y port} {
    global met2_x
    set specs [list \
        [list kinv_p p {*}[size xkinv_p] lbl_$port kb_$port vdd] \
        [list sen p {*}[size xsen] slow_n vdd ks_$port] \
        [list skeep p {*}[size xskeep] kb_$port ks_$port lbl_$port] \
        [list keep p {*}[size xkeep] kb_$port vdd lbl_$port] \
        [list kinv_n n {*}[size xkinv_n] lbl_$port kb_$port vss]]

    # vss from the line beside the nfet, so that vdd and vss share one track
    set met2 [dict filter $met2_x key lbl_$port slow_n vdd]
    dict set met2 vss [dict get $met2_x vss_a]
    set options [dict create up [list lbl_$port kb_$port slow_n] down {vdd vss} met2 $met2]
    set row [draw_row $y $specs $options]
    rect nwell 0 $y [dict get $row well] [dict get $row top]
    return $row
}

proc precharge_row {y with_nand} {
    global met2_x
    set specs [list \
        [list pre_b p {*}[size xpre] pre vdd lbl_b] \
        [list pre_a p {*}[size xpre] pre vdd lbl_a]]
    set up {lbl_a lbl_b pre}
    set down {vdd}
    if {$with_nand} {
        lappend specs \
            [list nb_n1 n {*}[size xnb_n1] lbl_b nand_b nb] \
            [list nb_n2 n {*}[size xnb_n2] far_b nb vss] \
            [list na_n2 n {*}[size xna_n2] far_a vss na] \
            [list na_n1 n {*}[size xna_n1] lbl_a na nand_a]
        set up {far_a far_b lbl_b lbl_a pre}
        set down {vdd vss nand_a nand_b}
    }
    set options [dict create up $up down $down met2 [dict filter $met2_x key {*}$up {*}$down]]
    set row [draw_row $y $specs $options]
    rect nwell 0 $y [dict get $row well] [dict get $row top]
    return $row
}

proc nand_row {y} {
    global met2_x
    set specs [list \
        [list nb_p1 p {*}[size xnb_p1] lbl_b nand_b vdd] \
        [list nb_p2 p {*}[size xnb_p2] far_b vdd nand_b] \
        [list na_p2 p {*}[size xna_p2] far_a vdd nand_a] \
        [list na_p1 p {*}[size xna_p1] lbl_a nand_a vdd]]
    set options [dict create up {lbl_b far_a far_b lbl_a} down {vdd nand_a nand_b} \
        met2 [dict filter $met2_x key vdd lbl_a lbl_b far_a far_b nand_a nand_b]]
    set row [draw_row $y $specs $options]
    rect nwell 0 $y [dict get $row well] [dict get $row top]
    return $row
}

proc cells {y} {
    global words row_pitch
    for {set word 0} {$word < $words} {incr word} {
        bitcell [expr {$y + $word * $row_pitch}]
    }
    return [expr {$y + $words * $row_pitch}]
}

proc wordline_pins {cells_bottom} {
    global words row_pitch wordline_y
    set index 1
    foreach net {rwl_a rwl_b wwl} {
        for {set word 0} {$word < $words} {incr word} {
            set ty [expr {$cells_bottom + $word * $row_pitch + [dict get $wordline_y $net]}]
            pin $net$word metal3 0 [expr {$ty - 0.165}] 0.4 [expr {$ty + 0.165}] $index
            incr index
        }
    }
    return $index
}

proc line_pin {name net y1 y2 index} {
    global met2_x
    set x [dict get $met2_x $net]
    set half [expr {$net in {vdd vss} ? 0.13 : 0.07}]
    pin $name metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 $index
}

# every device is generated before the top cells are opened
foreach device {xpre xkinv_p xkeep xsen xskeep xna_p1 xna_p2 xnb_p1 xnb_p2} {
    device p {*}[size $device]
}
foreach device {xkinv_n xna_n1 xna_n2 xnb_n1 xnb_n2} {
    device n {*}[size $device]
}

dict set met2_x slow_n 1.2
dict set met2_x pre 1.63
# a vss line between each local bitline and its far input
dict set met2_x nand_b [dict get $free_x rwl_b]
dict set met2_x far_b [dict get $free_x wwl]
dict set met2_x far_a [dict get $free_x qb]
dict set met2_x nand_a [dict get $free_x rwl_a]
set cell_width $slice_width

# slice: cells at the bottom, heads and nand2s above them
cellname create barreg_slice
load barreg_slice
units internal
snap internal

set bottom -0.9
set cells_bottom [tap_row $bottom $well_edge 1]
set cells_top [cells $cells_bottom]

# taps again above the cells, which are too tall for one row of taps
set y [tap_row $cells_top $well_edge]
set head_a [head_row $y a]
set y [dict get $head_a top]
set head_b [head_row $y b]
set y [dict get $head_b top]
set pre_row [precharge_row $y 1]
set pre_y [dict get $pre_row track_y]
set y [dict get $pre_row top]
set nand [nand_row $y]
set nand_y [dict get $nand track_y]
set y [dict get $nand top]
set top [tap_row $y [dict get $nand well]]

line2 [dict get $met2_x vdd] $bottom $top 0.26
line2 [dict get $met2_x vss] $bottom $top 0.26
line2 [dict get $met2_x vss_a] $bottom $top 0.26
line2 [dict get $met2_x shield] $bottom $top
line2 [dict get $met2_x wbl] $bottom $top
line2 [dict get $met2_x wblb] $bottom $top
line2 [dict get $met2_x lbl_a] $cells_bottom [dict get $nand_y lbl_a]
line2 [dict get $met2_x lbl_b] $cells_bottom [dict get $nand_y lbl_b]
line2 [dict get $met2_x slow_n] [dict get [dict get $head_a track_y] slow_n] $top
line2 [dict get $met2_x pre] [dict get $pre_y pre] $top
foreach net {far_a far_b nand_a nand_b} {
    set start [expr {[dict exists $pre_y $net] ? [dict get $pre_y $net] : [dict get $nand_y $net]}]
    line2 [dict get $met2_x $net] $start $top
}

set index [wordline_pins $cells_bottom]
foreach net {wbl wblb} {
    line_pin $net $net $bottom [expr {$bottom + 0.3}] $index
    incr index
}
foreach {net name} {far_a lbl_a_far far_b lbl_b_far pre pre slow_n slow_n nand_a nand_a nand_b nand_b vdd vdd vss vss} {
    line_pin $name $net [expr {$top - 0.3}] $top $index
    incr index
}
foreach net {lbl_a lbl_b} {
    line_pin $net $net [expr {$cells_bottom + 0.8}] [expr {$cells_bottom + 1.1}] ""
}

puts [format "barreg_slice: %.3f x %.3f um, cell %.3f x %.3f um" \
    $slice_width [expr {$top - $bottom}] $cell_width $row_pitch]
select top cell
gds write $out_dir/barreg_slice.gds

# half-column: heads at the bottom, facing the slice's nand2s across the periphery
cellname create barreg_halfcol
load barreg_halfcol
units internal
snap internal

set bottom -0.9
set pre_row [precharge_row [tap_row $bottom [expr {$well_edge}]] 0]
set y [dict get $pre_row top]
set pre_y [dict get $pre_row track_y]
set head_b [head_row $y b]
set y [dict get $head_b top]
set head_a [head_row $y a]
set cells_bottom [dict get $head_a top]
set cells_top [cells $cells_bottom]
set top [tap_row $cells_top $well_edge 1]

line2 [dict get $met2_x vdd] $bottom $top 0.26
line2 [dict get $met2_x vss] $bottom $top 0.26
line2 [dict get $met2_x vss_a] $bottom $top 0.26
line2 [dict get $met2_x shield] $bottom $top
line2 [dict get $met2_x wbl] $bottom $top
line2 [dict get $met2_x wblb] $bottom $top
line2 [dict get $met2_x lbl_a] $bottom $cells_top
line2 [dict get $met2_x lbl_b] $bottom $cells_top
line2 [dict get $met2_x slow_n] $bottom [dict get [dict get $head_a track_y] slow_n]
line2 [dict get $met2_x pre] $bottom [dict get $pre_y pre]

set index [wordline_pins $cells_bottom]
foreach net {wbl wblb lbl_a lbl_b pre slow_n vdd vss} {
    line_pin $net $net $bottom [expr {$bottom + 0.3}] $index
    incr index
}

puts [format "barreg_halfcol: %.3f x %.3f um, cell %.3f x %.3f um" \
    $slice_width [expr {$top - $bottom}] $cell_width $row_pitch]
select top cell
gds write $out_dir/barreg_halfcol.gds
quit -noprompt
