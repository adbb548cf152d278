# DEVICES
# Top and bottom plate of each unit: Ca of the inverting side (CAP) and of the non-inverting side
# (CAN), and the Cs of sides p and n of sampling banks a and b.
array set pins {
    CAP   {sumn capp}       CAN   {sump capn}
    CSPA  {topp_a botp_a}   CSNA  {topn_a botn_a}
    CSPB  {topp_b botp_b}   CSNB  {topn_b botn_b}
}
set ports {sumn capp sump capn topp_a botp_a topn_a botn_a topp_b botp_b topn_b botn_b vss}

# FLOORPLAN
# Four rows of eleven 8.1 um units. Ca of each side takes 20 units, each one point-symmetric with
# another of its side through the array centre. The sides alternate from row to row and swap
# between the two halves, because a unit's top plate couples to the bottom plate of the unit above
# and that coupling must join the other side. The centre column holds the four Cs units, with
# banks a and b of one side mirrored about the centre, so that the mean Cs of a side, which is
# what a window integrates, shares the centroid of its Ca.
set rows {}
for {set row 0} {$row < 4} {incr row} {
    set units {}
    for {set column 0} {$column < 11} {incr column} {
        if {$column == 5} {
            lappend units [lindex {CSNA CSPA CSPB CSNB} $row]
            continue
        }
        set side [expr {($row + ($column > 5)) % 2}]
        lappend units [expr {$side ? "CAN" : "CAP"}]
    }
    lappend rows $units
}

# Channel tracks from the bottom, below the array: the bottom plates of Ca and of Cs; above it: vss
# and the top plates of Cs and of Ca
set order {capp capn botp_a botp_b botn_a botn_b vss topn_a topn_b topp_a topp_b sump sumn}
set floorplan [list [list mim_array integ_caps 8.1 $rows $order]]

# DRAWING
set cell integ_caps
source layout/block.tcl
