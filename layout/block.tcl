# SPACINGS (um)
set gap_n_x 1.2        ;# NMOS diffusion to diffusion across columns
set gap_n_rows 1.0     ;# NMOS rows whose gate contacts face away
set gap_n_dummy 1.4    ;# NMOS row to dummy row, gate contact between
set ring_margin_x 0.6  ;# NMOS diffusion to substrate ring
set ring_margin_y 0.9
set well_gap 2.0       ;# NW.b1 asks 1.8 between wells of different nets
set ring 0.36          ;# tap rings, so that their ThickGateOx is 0.86 wide (TGO.f)
set tap_margin_x 0.3   ;# PMOS diffusion to its own n-tap ring
set tap_margin_y 0.8
set track_pitch 2.0
set channel_margin 1.0
set array_gap 1.5
set trunk_pitch 2.5

# DRAWING
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$layer eq "via1"} {
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
}

# Tap ring around an inner box, contacts kept clear of the corners
proc tap_ring {diff cont x1 y1 x2 y2} {
    global ring
    set X1 [expr {$x1 - $ring}]; set Y1 [expr {$y1 - $ring}]
    set X2 [expr {$x2 + $ring}]; set Y2 [expr {$y2 + $ring}]
    set inset [expr {($ring - 0.16) / 2}]
    foreach layer [list $diff metal1] {
        rect $layer $X1 $Y1 $X2 $y1
        rect $layer $X1 $y2 $X2 $Y2
        rect $layer $X1 $Y1 $x1 $Y2
        rect $layer $x2 $Y1 $X2 $Y2
    }
    rect $cont [expr {$x1 + $ring}] [expr {$Y1 + $inset}] [expr {$x2 - $ring}] [expr {$y1 - $inset}]
    rect $cont [expr {$x1 + $ring}] [expr {$y2 + $inset}] [expr {$x2 - $ring}] [expr {$Y2 - $inset}]
    rect $cont [expr {$X1 + $inset}] [expr {$y1 + $ring}] [expr {$x1 - $inset}] [expr {$y2 - $ring}]
    rect $cont [expr {$x2 + $inset}] [expr {$y1 + $ring}] [expr {$X2 - $inset}] [expr {$y2 - $ring}]
}

# One transistor, gate centred on cx, diffusion from yb to yb + w, gate contact on side top or
# bottom. Returns the x of source, gate and drain and the y where their stubs start.
proc mos {type cx yb w l side with_vias} {
    set xl [expr {$cx - $l / 2.0}]
    set xr [expr {$cx + $l / 2.0}]
    set yt [expr {$yb + $w}]
    rect hv${type}diff [expr {$xl - 0.34}] $yb [expr {$xr + 0.34}] $yt
    rect hv${type}fet $xl $yb $xr $yt

    # source and drain
    set sx [expr {$xl - 0.19}]
    set dx [expr {$xr + 0.19}]
    foreach x [list $sx $dx] {
        rect hv${type}dc [expr {$x - 0.08}] [expr {$yb + 0.07}] [expr {$x + 0.08}] [expr {$yt - 0.07}]
        rect metal1 [expr {$x - 0.15}] [expr {$yb + 0.07}] [expr {$x + 0.15}] [expr {$yt - 0.07}]
        if {$with_vias} {
            rect via1 [expr {$x - 0.1}] [expr {$yb + 0.075}] [expr {$x + 0.1}] [expr {$yt - 0.075}]
            rect metal2 [expr {$x - 0.1}] [expr {$yb + 0.025}] [expr {$x + 0.1}] [expr {$yt - 0.025}]
        }
    }

    # gate
    if {$side eq "top"} {
        rect poly $xl [expr {$yb - 0.18}] $xr [expr {$yt + 0.37}]
        set gy [expr {$yt + 0.22}]
        set sdy [expr {$yt - 0.175}]
    } else {
        rect poly $xl [expr {$yb - 0.37}] $xr [expr {$yt + 0.18}]
        set gy [expr {$yb - 0.22}]
        set sdy [expr {$yb + 0.175}]
    }
    rect pc [expr {$xl + 0.11}] [expr {$gy - 0.08}] [expr {$xr - 0.11}] [expr {$gy + 0.08}]
    rect metal1 [expr {$xl + 0.06}] [expr {$gy - 0.105}] [expr {$xr - 0.06}] [expr {$gy + 0.105}]
    if {$with_vias} {
        via via1 $cx $gy
    }
    return [list $sx $cx $dx $sdy $gy]
}

# PMOS unit in its own well, n-tap ring tied to the source
proc pmos_unit {cx yb w l side with_vias} {
    global tap_margin_x tap_margin_y ring
    set terminals [mos p $cx $yb $w $l $side $with_vias]
    set x1 [expr {$cx - $l / 2.0 - 0.34 - $tap_margin_x}]
    set x2 [expr {$cx + $l / 2.0 + 0.34 + $tap_margin_x}]
    set y1 [expr {$yb - $tap_margin_y}]
    set y2 [expr {$yb + $w + $tap_margin_y}]
    tap_ring hvnsd hvnsc $x1 $y1 $x2 $y2
    set over [expr {$ring + 0.62}]
    rect nwell [expr {$x1 - $over}] [expr {$y1 - $over}] [expr {$x2 + $over}] [expr {$y2 + $over}]
    rect metal1 [expr {$x1 - $ring}] [expr {$yb + 0.07}] [expr {[lindex $terminals 0] + 0.15}] [expr {$yb + $w - 0.07}]
    return $terminals
}

# Outline of a PMOS unit: its n-well and 0.3 um to spare
proc pmos_outline {l w} {
    global tap_margin_x tap_margin_y ring
    set edge [expr {$ring + 0.92}]
    return [list [expr {$l + 0.68 + 2 * ($tap_margin_x + $edge)}] [expr {$w + 2 * ($tap_margin_y + $edge)}]]
}

# ROUTING
# A stub is a vertical Metal2 from a terminal to its net's Metal3 track in the channel below
# (row 0) or above (row 1) its array. Tracks reach Metal4 trunks to the right of the arrays.
set stubs_down {}
set stubs_up {}
set tracks {}

proc terminal {direction net x y} {
    global stubs_down stubs_up
    if {$direction eq "down"} {
        lappend stubs_down [list $net $x $y]
    } else {
        lappend stubs_up [list $net $x $y]
    }
}

proc channel_nets {stubs} {
    set nets {}
    foreach stub $stubs { lappend nets [lindex $stub 0] }
    return [lsort -unique $nets]
}

proc channel_height {stubs} {
    global track_pitch channel_margin
    return [expr {2 * $channel_margin + ([llength [channel_nets $stubs]] - 1) * $track_pitch}]
}

# Draws the channel whose lowest track is at y0
proc draw_channel {stubs y0} {
    global track_pitch tracks
    set index 0
    foreach net [channel_nets $stubs] {
        set y [expr {$y0 + $index * $track_pitch}]
        set xmin 1e9
        set xmax -1e9
        set xs {}
        foreach stub $stubs {
            lassign $stub stub_net x ys
            if {$stub_net ne $net} continue
            if {$ys > $y} {
                rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] $ys
            } else {
                rect metal2 [expr {$x - 0.1}] $ys [expr {$x + 0.1}] [expr {$y + 0.15}]
            }
            via via2 $x $y
            lappend xs $x
            set xmin [expr {min($xmin, $x)}]
            set xmax [expr {max($xmax, $x)}]
        }
        lappend tracks [list $net $y $xmin $xmax $xs]
        incr index
    }
}

# CENTROIDS
proc report_centroids {name units} {
    set xs {}; set ys {}
    foreach unit $units { lappend xs [lindex $unit 1]; lappend ys [lindex $unit 2] }
    set xc [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set yc [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    foreach device [lsort -unique [lmap unit $units {lindex $unit 0}]] {
        set sx 0; set sy 0; set n 0
        foreach unit $units {
            if {[lindex $unit 0] ne $device} continue
            set sx [expr {$sx + [lindex $unit 1]}]
            set sy [expr {$sy + [lindex $unit 2]}]
            incr n
        }
        puts [format "centroid %-12s %-6s dx = %.3f um  dy = %.3f um" $name $device \
            [expr {$sx / $n - $xc}] [expr {$sy / $n - $yc}]]
    }
}

# ARRAY DRAWING
# Draws a matched array with its dummy ring from the bottom edge y0, with the lower and upper
# active rows given, so that a device of one unit can sit alone in the centre column. Returns
# the top edge and the width.
proc draw_rows_array {name type w l lower upper y0} {
    global pins gap_n_x gap_n_rows gap_n_dummy ring_margin_x ring_margin_y well_gap ring
    global stubs_down stubs_up
    set stubs_down {}
    set stubs_up {}
    set columns [expr {[llength $lower] + 2}]

    if {$type eq "n"} {
        set pitch_x [expr {$l + 0.68 + $gap_n_x}]
        set x0 [expr {$ring_margin_x + $ring + 0.34 + $l / 2.0}]
        set row_y [list 0 [expr {$w + $gap_n_dummy}] \
            [expr {2 * $w + $gap_n_dummy + $gap_n_rows}] \
            [expr {3 * $w + 2 * $gap_n_dummy + $gap_n_rows}]]
        set body_bottom [expr {$ring + $ring_margin_y}]
        set body_height [expr {4 * $w + 2 * $gap_n_dummy + $gap_n_rows + 2 * ($ring_margin_y + $ring)}]
    } else {
        lassign [pmos_outline $l $w] unit_width unit_height
        set pitch_x [expr {$unit_width + $well_gap}]
        set x0 [expr {$unit_width / 2.0}]
        set pitch_y [expr {$unit_height + $well_gap}]
        set offset [expr {$unit_height / 2.0 - $w / 2.0}]
        set row_y [list 0 $pitch_y [expr {2 * $pitch_y}] [expr {3 * $pitch_y}]]
        set body_bottom $offset
        set body_height [expr {3 * $pitch_y + $unit_height}]
    }
    set width [expr {($columns - 1) * $pitch_x + 2 * $x0}]

    set layout {}
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set cx [expr {$x0 + $column * $pitch_x}]
            set dummy [expr {$row == 0 || $row == 3 || $column == 0 || $column == $columns - 1}]
            set side [expr {$row < 2 ? "bottom" : "top"}]
            set device ""
            if {!$dummy} {
                set device [lindex [expr {$row == 1 ? $lower : $upper}] [expr {$column - 1}]]
            }
            lappend layout [list $row $column $cx $dummy $side $device]
        }
    }

    # the channel below takes the lower active row's nets
    set below {}
    foreach device $lower {
        foreach net [lrange $pins($device) 0 2] { lappend below [list $net 0 0] }
    }
    set base [expr {$y0 + [channel_height $below] + 1.0}]

    set units {}
    foreach cell $layout {
        lassign $cell row column cx dummy side device
        set yb [expr {$base + $body_bottom + [lindex $row_y $row]}]
        if {$type eq "n"} {
            set terminals [mos n $cx $yb $w $l $side [expr {!$dummy}]]
        } else {
            set terminals [pmos_unit $cx $yb $w $l $side [expr {!$dummy}]]
        }
        if {$dummy} continue
            lappend units [list $device $cx [expr {$yb + $w / 2.0}]]
        lassign $terminals sx gx dx sdy gy
        lassign $pins($device) drain gate source bulk
        set direction [expr {$row == 1 ? "down" : "up"}]
        terminal $direction $source $sx $sdy
        terminal $direction $gate $gx $gy
        terminal $direction $drain $dx $sdy
    }

    # dummy ring, tied by Metal1 plates
    set rail [expr {$type eq "n" ? "vss" : "vdd"}]
    set left [expr {$x0 - $l / 2.0 - 0.34}]
    set right [expr {$x0 + ($columns - 1) * $pitch_x + $l / 2.0 + 0.34}]
    set last [expr {$x0 + ($columns - 1) * $pitch_x}]
    if {$type eq "n"} {
        set y1 [expr {$base + $body_bottom - $ring_margin_y}]
        set y2 [expr {$base + $body_bottom + [lindex $row_y 3] + $w + $ring_margin_y}]
        set x1 [expr {$left - $ring_margin_x}]
        set x2 [expr {$right + $ring_margin_x}]
        tap_ring hvpsd hvpsc $x1 $y1 $x2 $y2
        set low [expr {$base + $body_bottom + $w}]
        set high [expr {$base + $body_bottom + [lindex $row_y 3]}]
        rect metal1 $x1 $y1 $x2 $low
        rect metal1 $x1 $high $x2 $y2
        rect metal1 $x1 $y1 [expr {$left + $l + 0.68}] $y2
        rect metal1 [expr {$right - $l - 0.68}] $y1 $x2 $y2
        set tie_y [expr {$y2 + $ring / 2}]
    } else {
        set half_w [expr {$unit_width / 2.0 - 0.92}]
        set bottom [expr {$base + $body_bottom - $offset + 0.92}]
        set top [expr {$base + $body_bottom + [lindex $row_y 3] + $unit_height - $offset - 0.92}]
        set low [expr {$bottom + $unit_height - 1.84}]
        set high [expr {$top - $unit_height + 1.84}]
        set x1 [expr {$x0 - $half_w}]
        set x2 [expr {$last + $half_w}]
        rect metal1 $x1 $bottom $x2 $low
        rect metal1 $x1 $high $x2 $top
        rect metal1 $x1 $bottom [expr {$x0 + $half_w}] $top
        rect metal1 [expr {$last - $half_w}] $bottom $x2 $top
        set tie_y [expr {$top - 0.15}]
    }
    via via1 $x0 $tie_y
    terminal up $rail $x0 $tie_y

    # channels
    draw_channel $stubs_down [expr {$y0 + 1.0}]
    set body_top [expr {$base + $body_height}]
    draw_channel $stubs_up [expr {$body_top + 1.0}]
    report_centroids $name $units
    return [list [expr {$body_top + [channel_height $stubs_up]}] $width]
}

# The same with the upper row the lower one reversed, so that the two units of every device sit
# point-symmetric about the array centre
proc draw_array {name type w l row0 y0} {
    return [draw_rows_array $name $type $w $l $row0 [lreverse $row0] $y0]
}

# Single row of unmatched devices, stubs up. Returns the top edge and the width.
proc draw_row {type devices y0} {
    global pins gap_n_x ring_margin_x ring_margin_y well_gap ring
    global stubs_down stubs_up
    set stubs_up {}
    set wmax 0
    foreach device $devices { set wmax [expr {max($wmax, [lindex $device 1])}] }
    if {$type eq "n"} {
        set yb [expr {$y0 + $ring + $ring_margin_y}]
        set x [expr {$ring + $ring_margin_x}]
        set body_top [expr {$yb + $wmax + $ring_margin_y + $ring}]
    } else {
        lassign [pmos_outline 1 $wmax] unused unit_height
        set yb [expr {$y0 + $unit_height / 2.0 - $wmax / 2.0}]
        set x 0
        set body_top [expr {$y0 + $unit_height}]
    }
    foreach device $devices {
        lassign $device name w l
        if {$type eq "n"} {
            set cx [expr {$x + 0.34 + $l / 2.0}]
            set terminals [mos n $cx $yb $w $l top 1]
            set x [expr {$cx + $l / 2.0 + 0.34 + $gap_n_x}]
        } else {
            lassign [pmos_outline $l $w] unit_width unused
            set cx [expr {$x + $unit_width / 2.0}]
            set terminals [pmos_unit $cx $yb $w $l top 1]
            set x [expr {$x + $unit_width + $well_gap}]
        }
        lassign $terminals sx gx dx sdy gy
        lassign $pins($name) drain gate source bulk
        terminal up $source $sx $sdy
        terminal up $gate $gx $gy
        terminal up $drain $dx $sdy
    }
    if {$type eq "n"} {
        set right [expr {$x - $gap_n_x + $ring_margin_x}]
        tap_ring hvpsd hvpsc $ring [expr {$y0 + $ring}] $right [expr {$body_top - $ring}]
        set tie [expr {$ring / 2}]
        via via1 $tie [expr {$body_top - $tie}]
        terminal up vss $tie [expr {$body_top - $tie}]
        set width [expr {$right + $ring}]
    } else {
        set width [expr {$x - $well_gap}]
    }
    draw_channel $stubs_up [expr {$body_top + 1.0}]
    return [list [expr {$body_top + [channel_height $stubs_up]}] $width]
}

# BIAS BLOCK DRAWING
# Rows of fingers, resistor strings and MIM capacitors, each drawn from its bottom edge y0 with its
# channel above. Each returns its top edge and width.

# A row of fingers as draw_row draws it. The gate contact's Metal1 of a gate shorter than 0.6 um
# is under the 0.09 um2 of M1.d, so it is drawn 0.2 um taller, away from the diffusion.
proc draw_fingers {type devices y0} {
    global stubs_up
    set result [draw_row $type $devices $y0]
    set index 0
    foreach device $devices {
        lassign $device name w l
        lassign [lindex $stubs_up [expr {3 * $index + 1}]] net gx gy
        if {$l < 0.6} {
            set half [expr {$l / 2.0 - 0.06}]
            rect metal1 [expr {$gx - $half}] [expr {$gy - 0.105}] [expr {$gx + $half}] [expr {$gy + 0.305}]
        }
        incr index
    }
    return $result
}

# Resistor strings of the macro's unit segment (rppd_segment, below). A string has COUNT segments
# in series between the two nets of pins(NAME) and DUMMIES tied-off segments at each side, so that
# every active segment sees the same neighbours. Both ends come out at the bottom, so COUNT must be
# even.
set segment_pitch 1.2

proc draw_string {name count dummies y0} {
    global pins res_l segment_pitch stubs_up
    set stubs_up {}
    lassign $pins($name) first last
    set total [expr {$count + 2 * $dummies}]
    set yb [expr {$y0 + 1.0}]
    set x0 1.0
    for {set index 0} {$index < $total} {incr index} {
        set cx [expr {$x0 + $index * $segment_pitch}]
        lassign [rppd_segment $cx $yb] low high
        set active [expr {$index - $dummies}]
        if {$active < 0 || $active >= $count} {
            # dummy: both heads on vss, joined along the top and bottom of its side
            if {$index == 0 || $index == $total - $dummies} {
                set left $cx
            }
            if {$index == $dummies - 1 || $index == $total - 1} {
                foreach y [list $low $high] {
                    rect metal1 [expr {$left - 0.23}] [expr {$y - 0.145}] [expr {$cx + 0.23}] [expr {$y + 0.145}]
                }
                rect metal1 [expr {$cx - 0.23}] $low [expr {$cx + 0.23}] $high
                via via1 $cx $low
                terminal up vss $cx $low
            }
            continue
        }
        # series joints alternate between the top and bottom heads
        if {$active + 1 < $count} {
            set y [expr {$active % 2 == 0 ? $high : $low}]
            rect metal1 [expr {$cx - 0.23}] [expr {$y - 0.145}] [expr {$cx + $segment_pitch + 0.23}] [expr {$y + 0.145}]
        }
        if {$active == 0} {
            via via1 $cx $low
            terminal up $first $cx $low
        }
        if {$active == $count - 1} {
            via via1 $cx $low
            terminal up $last $cx $low
        }
    }
    set width [expr {2 * $x0 + ($total - 1) * $segment_pitch}]
    set body_top [expr {$yb + $res_l + 1.5}]
    draw_channel $stubs_up [expr {$body_top + 1.0}]
    puts [format "string %-6s %d segments of %.2f um, %d dummies a side" $name $count $res_l $dummies]
    return [list [expr {$body_top + [channel_height $stubs_up]}] $width]
}

# Metal2 to Metal5 at one point, for a terminal on the fifth metal
proc via_stack {x y} {
    foreach layer {metal2 metal3 metal4} {
        rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    foreach layer {via2 via3 via4} {
        via $layer $x $y
    }
}

# One cap_cmim of W x L um with the nets of pins(NAME), top plate first. The bottom plate's tab is
# on the left, the top plate reaches Metal5 through TopVia1 on the right, both clear of the MIM by
# the Via4 and Vmim spacings.
proc draw_mim {name w l y0} {
    global pins stubs_up
    set stubs_up {}
    lassign $pins($name) top bottom
    set x1 3.5
    set y1 [expr {$y0 + 1.5}]
    set x2 [expr {$x1 + $w}]
    set y2 [expr {$y1 + $l}]
    set ym [expr {($y1 + $y2) / 2.0}]
    rect metal5 [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    rect mimcap $x1 $y1 $x2 $y2
    rect mimcc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]

    # bottom plate
    rect metal5 0.5 [expr {$ym - 0.5}] $x1 [expr {$ym + 0.5}]
    via_stack 1.0 $ym
    terminal up $bottom 1.0 $ym

    # top plate
    set island [expr {$x2 + 1.2}]
    rect metal6 [expr {$x2 - 0.2}] [expr {$ym - 0.9}] [expr {$island + 1.3}] [expr {$ym + 0.9}]
    rect metal5 $island [expr {$ym - 0.5}] [expr {$island + 2.8}] [expr {$ym + 0.5}]
    rect via5 [expr {$island + 0.19}] [expr {$ym - 0.31}] [expr {$island + 0.81}] [expr {$ym + 0.31}]
    via_stack [expr {$island + 2.3}] $ym
    terminal up $top [expr {$island + 2.3}] $ym

    set width [expr {$island + 3.3}]
    set body_top [expr {$y2 + 1.5}]
    draw_channel $stubs_up [expr {$body_top + 1.0}]
    return [list [expr {$body_top + [channel_height $stubs_up]}] $width]
}

# INTEGRATOR CAPACITOR ARRAY
# An array of equal cap_cmim units, top plate on TopMetal1 through Vmim, bottom plate on Metal5,
# ringed by dummy units. ROWS lists the active rows from the bottom, each a list of names of pins.
# Each unit's two terminals reach Metal2 through their own stacks in the lane to its right, at an
# x of their own for each row, so that the stubs pass the other units on Metal2: bottom plates down
# to the channel below, top plates up to the channel above, which keeps a top plate's wiring from
# crossing a bottom plate's. The dummies' top plates are shorted to their bottom plates, and Metal5
# straps tie the ring to one vss stub in the top row. ORDER gives the tracks' order.
set mim_lane 0.75

# A channel as draw_channel draws it, its tracks in the order of ORDER from the bottom, so that the
# two plates of one capacitor never have neighbouring tracks
proc draw_channel_ordered {stubs y0 order} {
    global track_pitch tracks
    set nets [channel_nets $stubs]
    set ordered [concat [lmap net $order {expr {$net in $nets ? $net : [continue]}}] \
        [lmap net $nets {expr {$net in $order ? [continue] : $net}}]]
    set index 0
    foreach net $ordered {
        set y [expr {$y0 + $index * $track_pitch}]
        set xmin 1e9
        set xmax -1e9
        set xs {}
        foreach stub $stubs {
            lassign $stub stub_net x ys
            if {$stub_net ne $net} continue
            if {$ys > $y} {
                rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] $ys
            } else {
                rect metal2 [expr {$x - 0.1}] $ys [expr {$x + 0.1}] [expr {$y + 0.15}]
            }
            via via2 $x $y
            lappend xs $x
            set xmin [expr {min($xmin, $x)}]
            set xmax [expr {max($xmax, $x)}]
        }
        lappend tracks [list $net $y $xmin $xmax $xs]
        incr index
    }
}

proc mim_unit {x y w lane_end tied} {
    rect metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + $w + 0.6}] [expr {$y + $w + 0.6}]
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $w}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $w - 0.2}]

    # top plate to a Metal5 island through TopVia1, 1.59 um from the Vmim
    set yt [expr {$y + $w - 1.1}]
    set island [expr {$tied ? $x + $w + 0.6 : $x + $w + 1.2}]
    rect metal6 [expr {$x + $w - 0.4}] [expr {$yt - 0.9}] [expr {$x + $w + 2.35}] [expr {$yt + 0.9}]
    rect metal5 $island [expr {$yt - 0.5}] [expr {max($x + $w + 2.35, $lane_end + 0.3)}] [expr {$yt + 0.5}]
    rect via5 [expr {$x + $w + 1.39}] [expr {$yt - 0.31}] [expr {$x + $w + 2.01}] [expr {$yt + 0.31}]
    return $yt
}

proc draw_mim_array {name w rows order y0} {
    global pins stubs_up stubs_down mim_lane
    set stubs_up {}
    set stubs_down {}
    set active [llength $rows]

    # the channel below takes the bottom plates
    set below {}
    foreach units $rows {
        foreach device $units { lappend below [list [lindex $pins($device) 1] 0 0] }
    }
    set columns [expr {[llength [lindex $rows 0]] + 2}]
    set pitch_x [expr {$w + 1.5 + 2 * $active * $mim_lane + 5.65}]
    set pitch_y [expr {$w + 1.9}]
    set x0 1.0
    set base [expr {$y0 + [channel_height $below] + 3.0}]
    set units {}
    for {set row 0} {$row < $active + 2} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$x0 + $column * $pitch_x}]
            set y [expr {$base + $row * $pitch_y}]
            set lane [expr {$x + $w + 1.5}]
            set dummy [expr {$row == 0 || $row == $active + 1 || $column == 0 || $column == $columns - 1}]
            if {$dummy} {
                mim_unit $x $y $w 0 1
                # straps to the next dummy of the ring
                if {($row == 0 || $row == $active + 1) && $column < $columns - 1} {
                    rect metal5 [expr {$x + $w + 0.6}] [expr {$y + $w / 2 - 0.5}] [expr {$x + $pitch_x - 0.6}] [expr {$y + $w / 2 + 0.5}]
                }
                if {($column == 0 || $column == $columns - 1) && $row < $active + 1} {
                    rect metal5 [expr {$x + $w / 2 - 0.5}] [expr {$y + $w + 0.6}] [expr {$x + $w / 2 + 0.5}] [expr {$y + $pitch_y - 0.6}]
                }
                if {$row == $active + 1 && $column == $columns - 1} {
                    rect metal5 [expr {$x + $w + 0.6}] [expr {$y + 0.5}] [expr {$lane + 0.3}] [expr {$y + 1.5}]
                    via_stack $lane [expr {$y + 1.0}]
                    terminal up vss $lane [expr {$y + 1.0}]
                }
                continue
            }
            set device [lindex $rows [expr {$row - 1}] [expr {$column - 1}]]
            lassign $pins($device) top bottom
            set bottom_x [expr {$lane + ($row - 1) * $mim_lane}]
            set top_x [expr {$lane + ($active + $row - 1) * $mim_lane + 4.0}]
            set yt [mim_unit $x $y $w $top_x 0]
            via_stack $top_x $yt
            terminal up $top $top_x $yt
            rect metal5 [expr {$x + $w + 0.6}] [expr {$y + 0.5}] [expr {$bottom_x + 0.3}] [expr {$y + 1.5}]
            via_stack $bottom_x [expr {$y + 1.0}]
            terminal down $bottom $bottom_x [expr {$y + 1.0}]
            lappend units [list $device [expr {$x + $w / 2.0}] [expr {$y + $w / 2.0}]]
        }
    }
    report_centroids $name $units

    # substrate ring on vss, without which the substrate under the plates is a floating node
    set x1 [expr {$x0 - 1.0}]
    set y1 [expr {$base - 1.0}]
    set x2 [expr {$x0 + ($columns - 1) * $pitch_x + $w + 1.5 + 2 * $active * $mim_lane + 2.5}]
    set y2 [expr {$base + ($active + 1) * $pitch_y + $w + 1.0}]
    tap_ring hvpsd hvpsc $x1 $y1 $x2 $y2
    set tie_x [expr {$x2 + 0.18}]
    via via1 $tie_x [expr {$y2 + 0.18}]
    terminal up vss $tie_x [expr {$y2 + 0.18}]

    set width [expr {$x2 + 0.6}]
    set body_top [expr {$y2 + 1.0}]
    draw_channel_ordered $stubs_down [expr {$y0 + 1.0}] $order
    draw_channel_ordered $stubs_up [expr {$body_top + 1.0}] $order
    return [list [expr {$body_top + [channel_height $stubs_up]}] $width]
}

# INTERDIGITATED ROWS AND RESISTOR STRINGS
# A row of PMOS units in the given order between two dummies, stubs up. Returns the top edge and
# the width.
proc draw_interdigitated {name type w l order y0} {
    global pins well_gap ring stubs_down stubs_up
    if {$type ne "p"} { error "draw_interdigitated: PMOS only" }
    set stubs_up {}
    lassign [pmos_outline $l $w] unit_width unit_height
    set pitch [expr {$unit_width + $well_gap}]
    set yb [expr {$y0 + $unit_height / 2.0 - $w / 2.0}]
    set body_top [expr {$y0 + $unit_height}]
    set half_w [expr {$unit_width / 2.0 - 0.92}]
    set units {}
    set column 0
    foreach device [concat {""} $order {""}] {
        set cx [expr {$unit_width / 2.0 + $column * $pitch}]
        set dummy [expr {$device eq ""}]
        set terminals [pmos_unit $cx $yb $w $l top [expr {!$dummy}]]
        incr column
        if {$dummy} {
            # plate over the whole unit: gate, source, drain and its n-tap ring on vdd
            set bottom [expr {$y0 + 0.92}]
            set top [expr {$body_top - 0.92}]
            rect metal1 [expr {$cx - $half_w}] $bottom [expr {$cx + $half_w}] $top
            via via1 $cx [expr {$top - 0.15}]
            terminal up vdd $cx [expr {$top - 0.15}]
            continue
        }
        lappend units [list $device $cx [expr {$yb + $w / 2.0}]]
        lassign $terminals sx gx dx sdy gy
        lassign $pins($device) drain gate source bulk
        terminal up $source $sx $sdy
        terminal up $gate $gx $gy
        terminal up $drain $dx $sdy
    }
    draw_channel $stubs_up [expr {$body_top + 1.0}]
    report_centroids $name $units
    return [list [expr {$body_top + [channel_height $stubs_up]}] [expr {$column * $pitch - $well_gap}]]
}

# Unit rppd segment of the whole macro
set res_w 0.5
set res_l 24.34
set res_pitch 2.0      ;# segment to segment, well above Rppd spacing
set res_head 0.43      ;# poly beyond the resistor body, contact 0.2 from it

# One vertical rppd segment, body from yb to yb + res_l centred on cx. Returns the y of its
# bottom and top contacts.
proc rppd_segment {cx yb} {
    global res_w res_l res_head
    set x1 [expr {$cx - $res_w / 2.0}]
    set x2 [expr {$cx + $res_w / 2.0}]
    set yt [expr {$yb + $res_l}]
    rect pres $x1 $yb $x2 $yt
    rect poly $x1 [expr {$yb - $res_head}] $x2 $yb
    rect poly $x1 $yt $x2 [expr {$yt + $res_head}]
    set contacts [list [expr {$yb - 0.28}] [expr {$yt + 0.28}]]
    foreach y $contacts {
        rect pc [expr {$cx - 0.08}] [expr {$y - 0.08}] [expr {$cx + 0.08}] [expr {$y + 0.08}]
        rect metal1 [expr {$cx - 0.23}] [expr {$y - 0.145}] [expr {$cx + 0.23}] [expr {$y + 0.145}]
    }
    return $contacts
}

# A series string of unit segments from the first net to the last, joined head to head on
# Metal1, with a dummy segment on vss at each end. The ends go down (a bottom contact) or up (a top
# contact) to the channels. Returns the top edge and the width.
proc draw_resistors {name nets y0} {
    global res_l res_pitch res_head stubs_down stubs_up
    set stubs_down {}
    set stubs_up {}
    set count [expr {[llength $nets] - 1}]
    set x0 1.0
    set columns [expr {$count + 2}]

    # the channel below holds the bottom ends
    set below [list [list [lindex $nets 0] 0 0]]
    if {$count % 2 == 0} { lappend below [list [lindex $nets end] 0 0] }
    set yb [expr {$y0 + [channel_height $below] + 1.0 + $res_head + 0.5}]

    set units {}
    set previous {}
    for {set column 0} {$column < $columns} {incr column} {
        set cx [expr {$x0 + $column * $res_pitch}]
        lassign [rppd_segment $cx $yb] low high
        if {$column == 0 || $column == $columns - 1} {
            rect metal1 [expr {$cx - 0.23}] [expr {$low - 0.145}] [expr {$cx + 0.23}] [expr {$high + 0.145}]
            via via1 $cx $high
            terminal up vss $cx $high
            continue
        }
        set k [expr {$column - 1}]
        lappend units [list $name $cx [expr {$yb + $res_l / 2.0}]]
        # even segments run up from net k, odd ones down
        set first [expr {$k % 2 == 0 ? $low : $high}]
        set last [expr {$k % 2 == 0 ? $high : $low}]
        if {$k == 0} {
            via via1 $cx $first
            terminal [expr {$first == $low ? "down" : "up"}] [lindex $nets 0] $cx $first
        } else {
            lassign $previous px py
            rect metal1 [expr {$px - 0.23}] [expr {$py - 0.145}] [expr {$cx + 0.23}] [expr {$py + 0.145}]
        }
        if {$k == $count - 1} {
            via via1 $cx $last
            terminal [expr {$last == $low ? "down" : "up"}] [lindex $nets end] $cx $last
        }
        set previous [list $cx $last]
    }
    draw_channel $stubs_down [expr {$y0 + 1.0}]
    set body_top [expr {$yb + $res_l + $res_head + 0.5}]
    draw_channel $stubs_up [expr {$body_top + 1.0}]
    report_centroids $name $units
    set width [expr {2 * $x0 + ($columns - 1) * $res_pitch}]
    return [list [expr {$body_top + [channel_height $stubs_up]}] $width]
}

# PASSIVES AND WELL-TIED DEVICES
# Resistor strings, capacitor rows and long PMOS pairs, each placed about the vertical axis at x =
# $axis where it has two sides. Every string is a serpentine of equal rppd segments, its halves
# mirrored about the axis, with one dummy segment at each outer end.
set string_pitch 1.0      ;# rppd segment pitch, 0.5 um body and the PCell's 0.48 um spacing
set cap_gap 2.0        ;# Metal5 plate to plate, covers MIM.b and the TopMetal1 strips

# One rppd segment from yb to yb + length, centred on x, with a poly contact and Metal1 at each head
proc rppd_body {x yb length} {
    set yt [expr {$yb + $length}]
    rect ppolyres [expr {$x - 0.25}] $yb [expr {$x + 0.25}] $yt
    foreach {edge sign} [list $yb -1 $yt 1] {
        set far [expr {$edge + $sign * 0.43}]
        rect poly [expr {$x - 0.25}] [expr {min($edge, $far)}] [expr {$x + 0.25}] [expr {max($edge, $far)}]
        set c1 [expr {$edge + $sign * 0.20}]; set c2 [expr {$edge + $sign * 0.36}]
        rect pc [expr {$x - 0.18}] [expr {min($c1, $c2)}] [expr {$x + 0.18}] [expr {max($c1, $c2)}]
        set m1 [expr {$edge + $sign * 0.095}]; set m2 [expr {$edge + $sign * 0.385}]
        rect metal1 [expr {$x - 0.23}] [expr {min($m1, $m2)}] [expr {$x + 0.23}] [expr {max($m1, $m2)}]
    }
}

# Centre of a segment's head metal, top or bottom
proc segment_head_y {yb length side} {
    return [expr {$side eq "top" ? $yb + $length + 0.24 : $yb - 0.24}]
}

proc segment_head_via {x y} {
    rect via1 [expr {$x - 0.18}] [expr {$y - 0.14}] [expr {$x + 0.18}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.185}] [expr {$x + 0.18}] [expr {$y + 0.185}]
}

# Columns of one half, from its outer dummy inwards: {x kind name net_a net_b index count}
proc string_columns {strings side first} {
    global axis string_pitch
    set columns {}
    set total 1
    foreach string $strings { incr total [lindex $string 3] }
    set sign [expr {$side eq "left" ? -1 : 1}]
    set position [expr {$total - 1 + $first}]
    lappend columns [list [expr {$axis + $sign * ($position + 0.5) * $string_pitch}] dummy]
    foreach string $strings {
        lassign $string name net_a net_b count
        for {set index 0} {$index < $count} {incr index} {
            set position [expr {$position - 1}]
            lappend columns [list [expr {$axis + $sign * ($position + 0.5) * $string_pitch}] segment \
                $name $net_a $net_b $index $count]
        }
    }
    return $columns
}

# Free ends of a string segment: list of {net side}
proc segment_ends {net_a net_b index count} {
    set ends {}
    if {$index == 0} { lappend ends [list $net_a bottom] }
    if {$index == $count - 1} { lappend ends [list $net_b [expr {$count % 2 ? "top" : "bottom"}]] }
    return $ends
}

# Draws a row of resistor strings. left and right run from the outer ends to the axis and are
# drawn as mirror images; centre is an optional string on the axis.
proc draw_mirrored_strings {length left centre right y0} {
    global stubs_down stubs_up axis string_pitch
    set stubs_down {}
    set stubs_up {}
    set offset [expr {[llength $centre] ? [lindex $centre 3] / 2.0 : 0}]
    set columns [concat [string_columns $left left $offset] [string_columns $right right $offset]]
    if {[llength $centre]} {
        lassign $centre name net_a net_b count
        for {set index 0} {$index < $count} {incr index} {
            set x [expr {$axis + ($index - $count / 2.0 + 0.5) * $string_pitch}]
            lappend columns [list $x segment $name $net_a $net_b $index $count]
        }
    }

    set below {}
    foreach column $columns {
        if {[lindex $column 1] eq "dummy"} { lappend below [list vss 0 0]; continue }
        foreach end [segment_ends {*}[lrange $column 3 6]] {
            if {[lindex $end 1] eq "bottom"} { lappend below [list [lindex $end 0] 0 0] }
        }
    }
    set yb [expr {$y0 + [channel_height $below] + 2.0}]
    set yt [expr {$yb + $length}]

    # segments in series by Metal1 straps, top after even segments and bottom after odd ones
    set by_string {}
    foreach column $columns {
        set x [lindex $column 0]
        rppd_body $x $yb $length
        if {[lindex $column 1] eq "dummy"} {
            rect metal1 [expr {$x - 0.23}] [expr {$yb - 0.385}] [expr {$x + 0.23}] [expr {$yt + 0.385}]
            set y [segment_head_y $yb $length bottom]
            segment_head_via $x $y
            terminal down vss $x $y
            continue
        }
        lassign $column x kind name net_a net_b index count
        dict lappend by_string $name [list $index $x]
        foreach end [segment_ends $net_a $net_b $index $count] {
            lassign $end net side
            set y [segment_head_y $yb $length $side]
            segment_head_via $x $y
            terminal [expr {$side eq "top" ? "up" : "down"}] $net $x $y
        }
    }
    dict for {name segments} $by_string {
        set segments [lsort -integer -index 0 $segments]
        for {set index 0} {$index < [llength $segments] - 1} {incr index} {
            set x1 [lindex $segments $index 1]
            set x2 [lindex $segments [expr {$index + 1}] 1]
            set side [expr {$index % 2 ? "bottom" : "top"}]
            set y [segment_head_y $yb $length $side]
            rect metal1 [expr {min($x1, $x2) - 0.23}] [expr {$y - 0.145}] [expr {max($x1, $x2) + 0.23}] [expr {$y + 0.145}]
        }
    }

    draw_channel $stubs_down [expr {$y0 + 1.0}]
    set body_top [expr {$yt + 2.0}]
    draw_channel $stubs_up [expr {$body_top + 1.0}]
    set xs [lmap column $columns {lindex $column 0}]
    puts [format "resistors %.2f um: %d segments from x = %.2f to %.2f" $length [llength $columns] \
        [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    set top [expr {[llength $stubs_up] ? $body_top + [channel_height $stubs_up] : $body_top}]
    return [list $top [expr {[tcl::mathfunc::max {*}$xs] + 1.0}]]
}

# Staggered via2, via3 and via4 from a Metal5 point down to a Metal2 stub end, returned
proc plate_down {x y} {
    via via4 $x $y
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.65}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via3 $x [expr {$y - 0.5}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 1.15}] [expr {$x + 0.15}] [expr {$y - 0.35}]
    via via2 $x [expr {$y - 1.0}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 1.15}] [expr {$x + 0.1}] [expr {$y - 0.85}]
    return [expr {$y - 1.0}]
}

# One cap_cmim of side s with its lower edge at cb. The top plate leaves through a TopMetal1 strip
# near one side and the bottom plate through a Metal5 tab near the other; mirror swaps the sides.
proc cmim_unit {cx cb s top bottom mirror} {
    set x1 [expr {$cx - $s / 2.0}]; set x2 [expr {$cx + $s / 2.0}]
    set ct [expr {$cb + $s}]
    rect metal5 [expr {$x1 - 0.6}] [expr {$cb - 0.6}] [expr {$x2 + 0.6}] [expr {$ct + 0.6}]
    rect mimcap $x1 $cb $x2 $ct
    rect mimcc [expr {$x1 + 0.2}] [expr {$cb + 0.2}] [expr {$x2 - 0.2}] [expr {$ct - 0.2}]
    set sign [expr {$mirror ? 1 : -1}]
    set xt [expr {$cx + $sign * ($s / 2.0 - 1.0)}]
    set xb [expr {$cx - $sign * ($s / 2.0 - 1.0)}]

    # top plate
    rect metal6 [expr {$xt - 0.9}] [expr {$cb - 2.65}] [expr {$xt + 0.9}] [expr {$cb + 1.2}]
    rect via5 [expr {$xt - 0.31}] [expr {$cb - 2.31}] [expr {$xt + 0.31}] [expr {$cb - 1.69}]
    rect metal5 [expr {$xt - 0.7}] [expr {$cb - 3.4}] [expr {$xt + 0.7}] [expr {$cb - 1.59}]
    set y [plate_down $xt [expr {$cb - 2.9}]]
    terminal down $top $xt $y

    # bottom plate
    rect metal5 [expr {$xb - 0.5}] [expr {$cb - 3.1}] [expr {$xb + 0.5}] [expr {$cb - 0.6}]
    set y [plate_down $xb [expr {$cb - 2.2}]]
    terminal down $bottom $xb $y
}

# Draws a row of capacitors, left and right from the outer ends to the axis as mirror images and an
# optional one on the axis. Each is {name top bottom side}; stubs go down only, so this row must be
# the last, where no Metal4 trunk crosses its vias.
proc draw_capacitors {left centre right y0} {
    global stubs_down stubs_up axis cap_gap
    set stubs_down {}
    set caps {}
    set tallest 0
    set edge [expr {[llength $centre] ? [lindex $centre 3] / 2.0 + 0.6 + $cap_gap / 2.0 : $cap_gap / 2.0}]
    if {[llength $centre]} { lappend caps [list $axis {*}$centre 0] }
    foreach {list sign} [list $left -1 $right 1] {
        set position $edge
        foreach cap [lreverse $list] {
            set s [lindex $cap 3]
            set cx [expr {$axis + $sign * ($position + 0.6 + $s / 2.0)}]
            lappend caps [list $cx {*}$cap [expr {$sign > 0}]]
            set position [expr {$position + $s + 1.2 + $cap_gap}]
        }
    }
    set below {}
    foreach cap $caps {
        lappend below [list [lindex $cap 2] 0 0] [list [lindex $cap 3] 0 0]
        set tallest [expr {max($tallest, [lindex $cap 4])}]
    }
    set cb [expr {$y0 + [channel_height $below] + 1.0 + 4.5}]
    foreach cap $caps {
        lassign $cap cx name top bottom s mirror
        cmim_unit $cx $cb $s $top $bottom $mirror
    }
    draw_channel $stubs_down [expr {$y0 + 1.0}]
    set xs [lmap cap $caps {expr {[lindex $cap 0] + [lindex $cap 4] / 2.0 + 0.6}}]
    return [list [expr {$cb + $tallest + 0.6}] [tcl::mathfunc::max {*}$xs]]
}

# Two PMOS in one n-well whose tap ring is tied to bulk, not to their sources: the lower device's
# gate and stubs face down, the upper device's face up. Source and drain get Metal1 pads on the side
# away from the gate, so devices as narrow as 0.3 um meet the Metal1 area rule.
proc draw_well_pair {bulk devices y0} {
    global pins tap_margin_x tap_margin_y ring stubs_down stubs_up
    set stubs_down {}
    set stubs_up {}
    lassign $devices lower upper
    set lmax 0
    foreach device $devices { set lmax [expr {max($lmax, [lindex $device 2])}] }
    set below {}
    foreach net [lrange $pins([lindex $lower 0]) 0 2] { lappend below [list $net 0 0] }
    set x1 $ring
    set x2 [expr {$x1 + $lmax + 0.68 + 2 * $tap_margin_x}]
    set cx [expr {($x1 + $x2) / 2.0}]
    set over [expr {$ring + 0.62}]
    set y1 [expr {$y0 + [channel_height $below] + 1.0 + $over}]
    set yb [expr {$y1 + $tap_margin_y}]

    foreach device [list $lower $upper] side {bottom top} {
        lassign $device name w l
        lassign $pins($name) drain gate source
        set direction [expr {$side eq "bottom" ? "down" : "up"}]
        lassign [mos p $cx $yb $w $l $side 0] sx gx dx
        set gy [expr {$side eq "bottom" ? $yb - 0.22 : $yb + $w + 0.22}]
        via via1 $gx $gy
        terminal $direction $gate $gx $gy
        foreach x [list $sx $dx] net [list $source $drain] {
            if {$side eq "bottom"} {
                rect metal1 [expr {$x - 0.15}] [expr {$yb + 0.07}] [expr {$x + 0.15}] [expr {$yb + $w + 0.45}]
                set y [expr {$yb + $w + 0.25}]
            } else {
                rect metal1 [expr {$x - 0.15}] [expr {$yb - 0.45}] [expr {$x + 0.15}] [expr {$yb + $w - 0.07}]
                set y [expr {$yb - 0.25}]
            }
            via via1 $x $y
            terminal $direction $net $x $y
        }
        set top_device [expr {$yb + $w}]
        set yb [expr {$yb + $w + 1.6}]
    }
    set y2 [expr {$top_device + $tap_margin_y}]
    tap_ring hvnsd hvnsc $x1 $y1 $x2 $y2
    rect nwell [expr {$x1 - $over}] [expr {$y1 - $over}] [expr {$x2 + $over}] [expr {$y2 + $over}]
    set tie [expr {$x1 - $ring / 2}]
    via via1 $tie [expr {$y2 + $ring / 2}]
    terminal up $bulk $tie [expr {$y2 + $ring / 2}]

    draw_channel $stubs_down [expr {$y0 + 1.0}]
    set body_top [expr {$y2 + $over}]
    draw_channel $stubs_up [expr {$body_top + 1.0}]
    return [list [expr {$body_top + [channel_height $stubs_up]}] [expr {$x2 + $over}]]
}

# TOP CELL
cellname rename (UNNAMED) $cell
load $cell
box values 0 0 0 0

set y [expr {-$array_gap}]
set width 0
foreach block $floorplan {
    if {[lindex $block 0] eq "array"} {
        lassign $block kind name type w l row0
        lassign [draw_array $name $type $w $l $row0 [expr {$y + $array_gap}]] y block_width
    } elseif {[lindex $block 0] eq "row"} {
        lassign $block kind type devices
        lassign [draw_row $type $devices [expr {$y + $array_gap}]] y block_width
    } else {
        # other kinds name their own procedure, draw_KIND
        lassign [draw_[lindex $block 0] {*}[lrange $block 1 end] [expr {$y + $array_gap}]] y block_width
    }
    set width [expr {max($width, $block_width)}]
}

# TRUNKS
# One Metal4 trunk a net, for nets in more than one channel and for every port. Each trunk runs
# over the arrays near the median of its net's stubs, which keeps the Metal3 tracks short.
set trunks {}
foreach net [lsort -unique [lmap track $tracks {lindex $track 0}]] {
    set xs {}
    set ys {}
    foreach track $tracks {
        if {[lindex $track 0] ne $net} continue
        lappend ys [lindex $track 1]
        lappend xs {*}[lindex $track 4]
    }
    if {[llength $ys] < 2 && !($net in $ports)} {
        lappend trunks [list $net "" $ys]
        continue
    }
    set xs [lsort -real $xs]
    lappend trunks [list $net [lindex $xs [expr {[llength $xs] / 2}]] $ys]
}

# spread the trunks to their pitch, in the order of their wished positions
set placed {}
set previous -1e9
foreach trunk [lsort -real -index 1 [lmap trunk $trunks {expr {[lindex $trunk 1] eq "" ? [continue] : $trunk}}]] {
    lassign $trunk net x ys
    set x [expr {max($x, $previous + $trunk_pitch)}]
    set x [expr {round($x * 100) / 100.0}]
    lappend placed [list $net $x $ys]
    set previous $x
}

foreach trunk $trunks {
    lassign $trunk net x ys
    if {$x ne ""} continue
    foreach track $tracks {
        lassign $track track_net ty xmin xmax
        if {$track_net eq $net} {
            rect metal3 [expr {$xmin - 0.15}] [expr {$ty - 0.15}] [expr {$xmax + 0.15}] [expr {$ty + 0.15}]
        }
    }
}
foreach trunk $placed {
    lassign $trunk net trunk_x ys
    foreach track $tracks {
        lassign $track track_net ty xmin xmax
        if {$track_net ne $net} continue
        set x1 [expr {min($xmin, $trunk_x) - 0.15}]
        set x2 [expr {max($xmax, $trunk_x, $x1 + 0.5) + 0.15}]
        rect metal3 $x1 [expr {$ty - 0.15}] $x2 [expr {$ty + 0.15}]
        via via3 $trunk_x $ty
    }
    set is_port [expr {$net in $ports}]
    set ytop [expr {[tcl::mathfunc::max {*}$ys] + ($is_port ? 1.5 : 0.15)}]
    rect metal4 [expr {$trunk_x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$trunk_x + 0.15}] $ytop
    if {$is_port} {
        box values [expr {$trunk_x - 0.15}] [expr {$ytop - 1.0}] [expr {$trunk_x + 0.15}] $ytop
        label $net c metal4
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

# OUTPUT
select top cell
puts "$cell: [box values] um"
file mkdir build/layout
gds write build/layout/$cell.gds
if {[info exists env(LAYOUT_DRC)]} {
    drc check
    drc catchup
    puts "magic drc: [drc list count total] errors"
    foreach {rule places} [drc listall why] { puts "  [llength $places] $rule [lrange $places 0 1]" }
}
quit -noprompt
