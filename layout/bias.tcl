# DEVICES
# Drain, gate, source and bulk of each schematic device; top and bottom plate of CC, the two ends
# of the Rb string. A device of several fingers is drawn as that many separate units.
array set pins {
    M1    {vr vg vdd vdd}           M4    {na na vdd vdd}           M5    {vg na vdd vdd}
    M7    {ib_gmx vg vdd vdd}       M8    {ib_gmy vg vdd vdd}       M9    {ib_tia vg vdd vdd}
    M10   {ib_core vg vdd vdd}      M11   {nc vg vdd vdd}           M14   {su vref vdd vdd}
    M50A  {da da vdd vdd}           M51A  {ibias_a da vdd vdd}
    M50B  {db db vdd vdd}           M51B  {ibias_b db vdd vdd}
    M2    {na vr tail vss}          M3    {vg vref tail vss}        M6    {tail nb vss vss}
    M12   {nb nb sr vss}            M13   {sr vdig vss vss}         M15   {su nb vss vss}
    M16   {vg su vss vss}           M17   {nc nc nb vss}
    M20A  {ka nb sfa vss}           M21A  {sfa vdig vss vss}        M22A  {da nc ka vss}
    M30A  {ka nb s0a vss}           M31A  {ka nb s1a vss}           M32A  {ka nb s2a vss}
    M33A  {ka nb s3a vss}           M34A  {ka nb s4a vss}
    M40A  {s0a t0 vss vss}          M41A  {s1a t1 vss vss}          M42A  {s2a t2 vss vss}
    M43A  {s3a t3 vss vss}          M44A  {s4a t4 vss vss}
    M20B  {kb nb sfb vss}           M21B  {sfb vdig vss vss}        M22B  {db nc kb vss}
    M30B  {kb nb s0b vss}           M31B  {kb nb s1b vss}           M32B  {kb nb s2b vss}
    M33B  {kb nb s3b vss}           M34B  {kb nb s4b vss}
    M40B  {s0b t0 vss vss}          M41B  {s1b t1 vss vss}          M42B  {s2b t2 vss vss}
    M43B  {s3b t3 vss vss}          M44B  {s4b t4 vss vss}
    CC    {vg vr}
    RB    {vr vss}
}
set ports {vdd vss vdig vref t0 t1 t2 t3 t4 ibias_a ibias_b ib_gmx ib_gmy ib_tia ib_core}

# FINGERS
# Name, L and the fingers as pairs of count and W. The trim reference and the fixed trim parts have
# 43.06 and 70.61 um on fingers near the 1 um unit, so their widths mix two values on the 5 nm grid.
set unmatched_p {
    {M4 4 {1 1}}  {M5 4 {1 1}}  {M1 4 {8 2}}  {M11 4 {2 2}}  {M7 4 {3 2}}  {M8 4 {3 2}}
    {M9 4 {5 2}}  {M10 4 {3 2}}  {M50A 4 {4 2}}  {M51A 4 {4 2}}  {M50B 4 {4 2}}  {M51B 4 {4 2}}
    {M14 166.7 {1 0.5}}
}
set unmatched_n {
    {M16 1 {1 1}}  {M17 1 {2 2}}  {M6 4 {22 1}}  {M15 4 {40 1}}
    {M12 4 {31 1 12 1.005}}  {M13 0.45 {31 1 12 1.005}}
    {M20A 4 {64 0.995 7 0.99}}  {M21A 0.45 {64 0.995 7 0.99}}  {M22A 1 {4 2}}
    {M40A 0.45 {1 1}}  {M41A 0.45 {2 1}}  {M42A 0.45 {4 1}}  {M43A 0.45 {8 1}}  {M44A 0.45 {16 1}}
    {M20B 4 {64 0.995 7 0.99}}  {M21B 0.45 {64 0.995 7 0.99}}  {M22B 1 {4 2}}
    {M40B 0.45 {1 1}}  {M41B 0.45 {2 1}}  {M42B 0.45 {4 1}}  {M43B 0.45 {8 1}}  {M44B 0.45 {16 1}}
}

# Rows of at most row_width um, each a list of {name w l}. The pitches are those of draw_row in
# layout/block.tcl, which is sourced later.
set row_width 200
proc finger_rows {type devices} {
    global row_width
    set rows {}
    set row {}
    set x 0
    foreach device $devices {
        lassign $device name l widths
        foreach {count w} $widths {
            for {set k 0} {$k < $count} {incr k} {
                set pitch [expr {$l + 0.68 + ($type eq "n" ? 1.2 : 5.16)}]
                if {$x + $pitch > $row_width && [llength $row] > 0} {
                    lappend rows [list fingers $type $row]
                    set row {}
                    set x 0
                }
                lappend row [list $name $w $l]
                set x [expr {$x + $pitch}]
            }
        }
    }
    lappend rows [list fingers $type $row]
    return $rows
}

# TRIM ARRAY
# Bits 1 to 4 of both halves as 2, 4, 8 and 16 units of 1/4, each unit in the lower row mirrored
# through the centre into the upper row; bit 0 of half A and of half B in the centre column.
set ruler {M34 M33 M34 M32 M34 M33 M34 M31 M34 M33 M34 M32 M34 M33 M34}
set lower {}
foreach bit $ruler { lappend lower ${bit}A ${bit}B }
set upper [lreverse $lower]
set lower [linsert $lower 15 M30A]
set upper [linsert $upper 15 M30B]

# FLOORPLAN
# From the bottom up: the Miller capacitor, whose Metal4 must stay clear of the trunks, then Rb,
# the error amplifier pair, the PMOS mirrors, the NMOS fingers and the trim array.
set floorplan [concat \
    [list {mim CC 18 18}] \
    [list {string RB 30 2}] \
    [list {array error_pair n 2 2 {M2 M3}}] \
    [finger_rows p $unmatched_p] \
    [finger_rows n $unmatched_n] \
    [list [list rows_array trim_bits n 1 4 $lower $upper]]]

# DRAWING
set cell bias
source layout/block.tcl
