# DEVICES
# Drain, gate, source and bulk of each schematic device. Every matched device is drawn as the two
# units _1 and _2 of the schematic.
array set pins {
    MK1   {ib_core ib_core vss vss}     MK2   {vcp ib_core vss vss}       MK3   {vcp vcp vdd vdd}
    MIxp  {gxp gxp vss vss}             MIxn  {gxn gxn vss vss}           MIyp  {gyp gyp vss vss}
    MIyn  {gyn gyn vss vss}
    MN1   {n1 gxp vss vss}              MN1c  {rxp ib_core n1 vss}        MN2   {n2 gyp vss vss}
    MN2c  {ryp ib_core n2 vss}          MN3   {n3 gyn vss vss}            MN3c  {ryn ib_core n3 vss}
    MN4   {n4 gxn vss vss}              MN4c  {xa ib_core n4 vss}         MN5   {n5 gxn vss vss}
    MN5c  {xb ib_core n5 vss}           MN6   {n6 gyn vss vss}            MN6c  {xa ib_core n6 vss}
    MN7   {n7 gyp vss vss}              MN7c  {xb ib_core n7 vss}
    MRxp  {rxp rxp vdd vdd}             MRyp  {ryp ryp vdd vdd}           MRyn  {ryn ryn vdd vdd}
    MP1   {p1 rxp vdd vdd}              MP1c  {xa vcp p1 p1}              MP2   {p2 rxp vdd vdd}
    MP2c  {xb vcp p2 p2}                MP3   {p3 ryp vdd vdd}            MP3c  {xa vcp p3 p3}
    MP4   {p4 ryn vdd vdd}              MP4c  {xb vcp p4 p4}
    MDa   {ibias_a ibias_a vss vss}     MSa   {nba ibias_a vss vss}
    M3a   {na1 na1 vdd vdd}             M4a   {nba nba na1 na1}           M1a   {oa nba xa xa}
    M2a   {xa xa vdd vdd}               MCa   {ca xa vdd vdd}             MKa   {oa nba ca ca}
    MDb   {ibias_b ibias_b vss vss}     MSb   {nbb ibias_b vss vss}
    M3b   {nb1 nb1 vdd vdd}             M4b   {nbb nbb nb1 nb1}           M1b   {ob nbb xb xb}
    M2b   {xb xb vdd vdd}               MCb   {cb xb vdd vdd}             MKb   {ob nbb cb cb}
    MOac  {oa ib_core sa vss}           MOa   {sa oa vss vss}             MOa1  {sa1 oa vss vss}
    MOa1c {ion ib_core sa1 vss}         MOa2  {sa2 oa vss vss}            MOa2c {ra ib_core sa2 vss}
    MRa   {ra ra vdd vdd}               MQa   {qa ra vdd vdd}             MQac  {iop vcp qa qa}
    MObc  {ob ib_core sb vss}           MOb   {sb ob vss vss}             MOb1  {sb1 ob vss vss}
    MOb1c {iop ib_core sb1 vss}         MOb2  {sb2 ob vss vss}            MOb2c {rb ib_core sb2 vss}
    MRb   {rb rb vdd vdd}               MQb   {qb rb vdd vdd}             MQbc  {ion vcp qb qb}
}
set ports {vdd vss gxp gxn gyp gyn ibias_a ibias_b ib_core iop ion}

# FLOORPLAN
# From the bottom up, each block next to the blocks that share its nets, to keep the trunks short.
# An array gives its name, type, unit W and L and row 0 from left to right. Row 1 repeats row 0 in
# reverse, so the two units of every device sit point-symmetric about the array centre. A row of
# unmatched devices gives name, W and L of each, and has no dummies.
set floorplan {
    {array gm_mirror   n 0.5 4  {MIxp MN1 MN4 MIxn MN5 MIyp MN2 MN7 MIyn MN3 MN6}}
    {row   n {{MK1 0.5 8} {MK2 0.5 8} {MN1c 4 1} {MN2c 4 1} {MN3c 4 1} {MN4c 4 1} {MN5c 4 1}
              {MN6c 4 1} {MN7c 4 1}}}
    {row   p {{MK3 1 4} {MP1c 8 1} {MP2c 8 1} {MP3c 8 1} {MP4c 8 1}}}
    {array reference_p p 4   4  {MRxp MP1 MRyp MP2 MP3 MRyn MP4}}
    {array loop_a      p 1.5 8  {M3a M4a M1a M2a MCa MKa}}
    {array loop_b      p 1.5 8  {M3b M4b M1b M2b MCb MKb}}
    {array loop_bias   n 1   4  {MDa MSa MDb MSb}}
    {array output_n    n 2   4  {MOa MOa1 MOa2 MOb MOb1 MOb2}}
    {row   n {{MOac 4 1} {MOa1c 4 1} {MOa2c 4 1} {MObc 4 1} {MOb1c 4 1} {MOb2c 4 1}}}
    {row   p {{MQac 8 1} {MQbc 8 1}}}
    {array output_p    p 4   4  {MRa MQa MRb MQb}}
}

# DRAWING
set cell tl_core
source layout/block.tcl
