# DEVICES
# Drain, gate, source and bulk of each schematic device. Every unit of the schematic (_1, _2, ...)
# is drawn as one device of the name.
array set pins {
    M1P {fp inp xp xp}      M2P {xp yp vdd vdd}     M3P {gxp yp vdd vdd}
    M4P {fp nb vss vss}     M5P {yp ib fp vss}      M6P {yp pb vdd vdd}
    M1N {fn inn xn xn}      M2N {xn yn vdd vdd}     M3N {gxn yn vdd vdd}
    M4N {fn nb vss vss}     M5N {yn ib fn vss}      M6N {yn pb vdd vdd}
    M7  {ib ib nb vss}      M8  {nb nb vss vss}     M9  {pb nb vss vss}
    M10 {pb pb vdd vdd}
}
set ports {vdd vss inp inn ib gxp gxn}

# FLOORPLAN
# Rx (RX1 to RX5, the macro's unit rppd segment) sits between the followers' sources, the followers
# under the mirrors that feed them, the fold and bias devices above.
set floorplan {
    {resistors     Rx          {xp rx1 rx2 rx3 rx4 xn}}
    {interdigitated followers p 5 1 {M1P M1N M1N M1P}}
    {array mirrors p 1.5 3 {M2P M3P M2N M3N}}
    {row   n {{M4P 2 4} {M4P 2 4} {M4P 2 4} {M5P 2 1} {M5N 2 1} {M4N 2 4} {M4N 2 4} {M4N 2 4}}}
    {row   n {{M7 2 1} {M8 2 4} {M8 2 4} {M9 2 4}}}
    {row   p {{M6P 2 4} {M10 2 4} {M6N 2 4}}}
}

# DRAWING
set cell gm
source layout/block.tcl
