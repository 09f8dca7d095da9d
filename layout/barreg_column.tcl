source layout/shapes.tcl

set out_dir build/layout
file mkdir $out_dir/devices
addpath $out_dir/devices

# column pitch from the floorplan
set handle [open barreg/floorplan.py]
set text [read $handle]
close $handle
if {![regexp -line {^COLUMN_UM\s*=\s*([0-9.]+)\s*$} $text -> pitch]} {
    error "no COLUMN_UM in barreg/floorplan.py"
}

# Every device comes from its schematic line, so a resized device reaches
# the layout at the next make.
proc schematic {block} {
    set handle [open spice/$block.spice]
    set text [read $handle]
    close $handle
    set devices {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__([np])fet_01v8\s} $line \
                -> name drain gate source kind]} continue
        if {![regexp {\sw=([0-9.]+)} $line -> w] || ![regexp {\sl=([0-9.]+)} $line -> l]} {
            error "$block: no w or l on $name"
        }
        dict set devices $name [list $kind $w $l $gate $source $drain]
    }
    return $devices
}

# Row specs from the schematic: a name with a leading ~ is turned round,
# so that its source is on the right.
proc specs {devices names} {
    set specs {}
    foreach name $names {
        set turned [string match ~* $name]
        set name [string trimleft $name ~]
        lassign [dict get $devices $name] kind w l gate source drain
        if {$turned} {
            lappend specs [list $name $kind $w $l $gate $drain $source]
        } else {
            lappend specs [list $name $kind $w $l $gate $source $drain]
        }
    }
    return $specs
}

# The first diffusion starts 0.2 um from the edge, or 0.27 um where its
# left contact goes up, so that the strip beside its gate stays clear of the
# mirrored neighbour's.
proc first_left {specs up} {
    return [expr {[lindex $specs 0 5] in $up ? 0.27 : 0.2}]
}

# right edge of a row's last pfet diffusion
proc pfet_right {specs first_left} {
    global shapes
    set right $first_left
    set gap 0
    foreach spec $specs {
        lassign $spec name kind w l
        if {$kind ne "p"} continue
        set half [dict get $shapes([device $kind $w $l]) half_width]
        set right [expr {$right + $gap + 2 * $half}]
        set gap 0.27
    }
    return $right
}

# x of each device centre: 0.27 um between diffusions, nfets 0.34 um clear
# of the block's n-well edge
proc row_x {specs well first_left} {
    global shapes pitch
    set placed {}
    set previous ""
    set right 0
    foreach spec $specs {
        lassign $spec name kind w l gate source drain
        set key [device $kind $w $l]
        set half [dict get $shapes($key) half_width]
        if {$previous eq ""} {
            set left [expr {$kind eq "p" ? $first_left : $well + 0.34}]
        } elseif {$previous eq "p" && $kind eq "n"} {
            set left [expr {$well + 0.34}]
        } else {
            set left [expr {$right + 0.27}]
        }
        set right [expr {$left + 2 * $half}]
        lappend placed [list $name $key [expr {$left + $half}] $gate $source $drain]
        set previous $kind
    }
    if {$right > $pitch - 0.135} {
        error [format "row %s needs %.3f um, more than the %.3f um column" \
            [lmap spec $specs {lindex $spec 0}] [expr {$right + 0.135}] $pitch]
    }
    return $placed
}

# One row of devices, gate contacts on top. Nets listed in down leave their
# contacts through li1 to metal1 tracks under the row; gates and the nets
# listed in up go through li1 to metal1 tracks above it. A net in met2
# gets a via at that x on its track.
proc draw_row {y0 specs well options} {
    global shapes
    set up [dict get $options up]
    set down [dict get $options down]
    set met2 [option $options met2 {}]
    set up_pitch 0.40
    set placed [row_x $specs $well [first_left $specs $up]]

    set plan [row_plan $placed $up $down $met2 $y0]
    dict with plan {}
    set gate_top 0
    foreach device $placed {
        lassign $device name key
        set gate_top [expr {max($gate_top, $yb + [lindex [dict get $shapes($key) g] 3])}]
    }
    set up_count 0
    dict for {net track} $up_tracks {
        set up_count [expr {max($up_count, [lindex $track 0] + 1)}]
    }
    set level_y {}
    for {set index 0} {$index < $up_count} {incr index} {
        lappend level_y [expr {$gate_top + 0.05 + $index * $up_pitch}]
    }
    set track_y {}
    dict for {net track} $up_tracks {
        dict set track_y $net [lindex $level_y [lindex $track 0]]
    }
    dict for {net track} $down_tracks {
        dict set track_y $net [expr {$y0 + 0.20 + [lindex $track 0] * 0.40}]
    }
    set result [dict create top [expr {[lindex $level_y end] + 0.20}] track_y $track_y]

    return [draw_plan $placed $plan $met2 $track_y $result]
}

# A supply rail on metal1 along a block edge, over its own tap: the p tap
# right of the n-well, the n tap inside it.
proc rail {net y edge well} {
    global pitch
    rect metal1 0 [expr {min($y - 0.2, $edge)}] $pitch [expr {max($y + 0.2, $edge)}]
    if {$net eq "vss"} {
        set x1 [expr {$well + 0.34}]
        set x2 [expr {$pitch - 0.2}]
        set diff psubdiff
    } else {
        set x1 0.2
        set x2 [expr {$well - 0.2}]
        set diff nsubdiff
    }
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    for {set x [expr {$x1 + 0.2}]} {$x < $x2 - 0.15} {set x [expr {$x + 0.5}]} {
        rect ${diff}cont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# A block is a stack of rows between its rails. Vertical nets run on metal2
# at the x of the met2 lanes, controls across the column on metal3, and
# the n-well runs along the left edge, which the mirrored neighbour shares.
# Each row paints its well to the edge that its own pfets give, since a
# wider well leaves notches against the generated wells.
proc block {name rows met2 ports} {
    global pitch
    set devices [schematic $name]
    set row_specs {}
    set wells {}
    foreach row $rows {
        set specs [specs $devices [dict get $row devices]]
        lappend row_specs $specs
        foreach spec $specs {
            device {*}[lrange $spec 1 3]
        }
        set left [first_left $specs [dict get $row up]]
        lappend wells [expr {max(1.0, [pfet_right $specs $left] + 0.18)}]
    }

    cellname create $name
    load $name
    units internal
    snap internal

    set bottom 0.0
    set y 0.8
    set track_y {}
    foreach row $rows specs $row_specs well $wells {
        set options [dict create up [dict get $row up] down [dict get $row down] met2 $met2]
        set drawn [draw_row $y $specs $well $options]
        rect nwell 0 $y $well [dict get $drawn top]
        dict for {net ty} [dict get $drawn track_y] {
            dict lappend track_y $net $ty
        }
        set y [dict get $drawn top]
    }

    set top [expr {$y + 0.7}]

    # controls on metal3 at 0.64 um pitch, over the rows
    set metal3_y {}
    set y3 [expr {$bottom + 1.0}]
    foreach net [option $ports metal3 {}] {
        dict set metal3_y $net $y3
        rect metal3 0 [expr {$y3 - 0.17}] $pitch [expr {$y3 + 0.17}]
        via2 [dict get $met2 $net] $y3
        dict lappend track_y $net $y3
        set y3 [expr {$y3 + 0.64}]
    }

    # taps 0.2 um inside the rails, so that the n-well encloses the n tap
    rect nwell 0 $bottom [lindex $wells 0] 0.8
    rect nwell 0 $y [lindex $wells end] $top
    lassign [option $ports rails {vss vdd}] bottom_rail top_rail
    rail $bottom_rail [expr {$bottom + 0.4}] $bottom [lindex $wells 0]
    rail $top_rail [expr {$top - 0.4}] $top [lindex $wells end]
    dict lappend track_y $bottom_rail [expr {$bottom + 0.4}]
    dict lappend track_y $top_rail [expr {$top - 0.4}]
    foreach net {vdd vss} {
        via1 [dict get $met2 $net] [lindex [dict get $track_y $net] end]
    }

    # metal2 lanes, to the block edge for the nets that leave it
    dict for {net x} $met2 {
        if {![dict exists $track_y $net]} {
            error "$name: lane $net meets no track"
        }
        set ys [dict get $track_y $net]
        if {$net in [option $ports top {}]} { lappend ys $top }
        if {$net in [option $ports bottom {}]} { lappend ys $bottom }
        set ys [lsort -real $ys]
        line2 $x [lindex $ys 0] [lindex $ys end]

        # vias closer than 0.65 um share one wide piece, or their pads leave a notch
        foreach y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
            if {$y2 - $y1 < 0.65} {
                line2 $x $y1 $y2 0.28
            }
        }
    }

    # ports in the order of the schematic
    set handle [open spice/$name.spice]
    regexp -line "^\\.subckt $name\\s+(.*)$" [read $handle] -> order
    close $handle
    set index 1
    foreach net $order {
        if {$net eq "vss" || $net eq "vdd"} {
            set ry [lindex [dict get $track_y $net] end]
            pin $net metal1 0 [expr {$ry - 0.2}] 0.6 [expr {$ry + 0.2}] $index
        } elseif {[dict exists $metal3_y $net]} {
            set ry [dict get $metal3_y $net]
            pin $net metal3 0 [expr {$ry - 0.17}] 0.4 [expr {$ry + 0.17}] $index
        } else {
            set x [dict get $met2 $net]
            if {$net in [option $ports top {}]} {
                set y1 [expr {$top - 0.3}]
            } elseif {$net in [option $ports bottom {}]} {
                set y1 $bottom
            } else {
                set y1 [lindex [lsort -real [dict get $track_y $net]] 0]
            }
            pin $net metal2 [expr {$x - 0.07}] $y1 [expr {$x + 0.07}] [expr {$y1 + 0.3}] $index
        }
        incr index
    }

    puts [format "%s: %.3f x %.3f um" $name $pitch [expr {$top - $bottom}]]
    select top cell
    gds write build/layout/$name.gds
}

# Metal2 lanes at 0.42 um, clear of via pads on the next lane. The sense
# output leaves the global bitline on the lane where the latch's d enters.
proc lanes {names} {
    set lanes {}
    foreach {index net} $names {
        dict set lanes $net [expr {0.35 + $index * 0.42}]
    }
    return $lanes
}

# The global bitline has vdd at its bottom edge, so that it stands on the
# latch's vdd rail with sense over d.
block barreg_globalbl [list \
    [dict create devices {xkeep ~xpre xsp ~xsn xpd} up {gbl sense nand gpre} down {vdd vss}]] \
    [lanes {0 vdd 2 gpre 5 gbl 7 sense 9 vss 11 nand}] \
    [dict create top {nand} bottom {sense} metal3 {gpre} rails {vdd vss}]

block barreg_outlatch [list \
    [dict create devices {~xop xip ~xin xon} up {mb m} down {vss vdd q}] \
    [dict create devices {xfp1 xfp2 xtp ~xtn ~xfn2 ~xfn1} up {m lat lat_n mb} down {vdd vss d}]] \
    [lanes {0 vdd 1 lat_n 3 q 5 mb 7 d 9 m 10 vss 12 lat}] \
    [dict create top {d} bottom {q} metal3 {lat lat_n}]

block barreg_wdriver [list \
    [dict create devices {~xtp xcp ~xcn xtn} up {wblb d wbl} down {vdd vss}]] \
    [lanes {0 vdd 2 wbl 4 d 6 wblb 8 vss}] \
    [dict create top {wbl wblb} bottom {d}]

quit -noprompt
