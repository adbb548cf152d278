# DEVICES
# Drain, gate, source and bulk of each schematic device. The input pair, the diode loads and the
# mirrors are drawn as the units _1 and _2 of the schematic.
array set pins {
    MB1   {ib_tia ib_tia vss vss}       MB2   {ib_tia ib_tia vss vss}     MB3   {pbias ib_tia vss vss}
    MDR   {cmdummy cmdummy vss vss}     M5    {outp firstp vss vss}       M6    {outn firstn vss vss}
    MD1   {dp dp vss vss}               MD2   {dn dn vss vss}
    MN1A  {firstp dp vss vss}           MN1B  {firstp dp vss vss}
    MN2A  {firstn dn vss vss}           MN2B  {firstn dn vss vss}
    M1    {dp inn tail tail}            M2    {dn inp tail tail}
    MB4   {pbias pbias vdd vdd}         MT1   {tail pbias vdd vdd}        MT2   {cmtail pbias vdd vdd}
    MP1   {firstp pbias vdd vdd}        MP2   {firstn pbias vdd vdd}
    ML1   {outp pushp vdd vdd}          ML2   {outn pushn vdd vdd}
    MA1   {dp cm cmtail cmtail}         MA2   {dn cm cmtail cmtail}
    MR1   {cmdummy vrefq cmtail cmtail} MR2   {cmdummy vrefq cmtail cmtail}
    MAB1  {pushp vss pbias vdd}         MAB2  {pushn vss pbias vdd}
}
set ports {vdd vss inp inn outp outn vref ib_tia}

# FLOORPLAN
# From the bottom up: the CMFB sense string, the transistors, Rf and RZ, and the capacitors, each
# passive row mirrored about x = axis. The nets of the first stage, the inputs and the Miller
# networks run to the capacitors on top, so their transistors sit high in the stack. The rppd unit of every gain resistor in the macro is 0.5/24.34 um:
# Rf is 53 units a side and RZ 14. RS (40 a side) and RV (20) take a 98.43 um segment.
# The diode loads and the mirrors share one array at the diode's 0.5/2 unit, so that B = 2 is
# four units against two.
set axis 70
set floorplan {
    {mirrored_strings 98.43 {{RS1 outp cm 40}} {RV vref vrefq 20} {{RS2 outn cm 40}}}
    {row   n {{MB1 2 4} {MB2 2 4} {MB3 1 4} {MDR 1 2}}}
    {row   p {{MB4 1 2} {MT1 3 2} {MT2 2 2} {MA1 2 1} {MR1 2 1} {MR2 2 1} {MA2 2 1}}}
    {array pair  p 1   2 {M1 M2}}
    {array loads n 0.5 2 {MN1A MD1 MN2A MN2B MD2 MN1B}}
    {row   n {{M5 6 2} {M6 6 2}}}
    {row   p {{MP1 4 2} {MP2 4 2} {ML1 5 2} {ML2 5 2}}}
    {well_pair vdd {{MAB1 0.3 120} {MAB2 0.3 120}}}
    {mirrored_strings 24.34 {{RZ1 millerp firstp 14} {RF1 outp inn 53}} {} {{RZ2 millern firstn 14} {RF2 outn inp 53}}}
    {capacitors {{CAB1 pushp firstp 11.5} {CC1 millerp outp 11.5} {CS1 outp cm 9} {CF1 inn outp 8.9}}
                {CV vrefq vss 26}
                {{CAB2 pushn firstn 11.5} {CC2 millern outn 11.5} {CS2 outn cm 9} {CF2 inp outn 8.9}}}
}

# DRAWING
set cell tia
source layout/block.tcl
