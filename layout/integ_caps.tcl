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
# and that coupling must join the other side; the centre column, which holds both sides, has one
# pair of the same side. The four Cs units sit in the two middle rows beside the centre column, the
# two banks of a side on a diagonal through the centre, so that the mean Cs of a side shares the
# centroid of its Ca and the two sides see the same neighbours.
array set cs_units {1,4 CSPA 1,6 CSNA 2,4 CSNB 2,6 CSPB}
set rows {}
for {set row 0} {$row < 4} {incr row} {
    set units {}
    for {set column 0} {$column < 11} {incr column} {
        if {[info exists cs_units($row,$column)]} {
            lappend units $cs_units($row,$column)
        } elseif {$column == 5} {
            lappend units [lindex {CAP CAN CAN CAP} $row]
        } else {
            lappend units [expr {($row + ($column > 5)) % 2 ? "CAN" : "CAP"}]
        }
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
