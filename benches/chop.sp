ishkar-watt chopped readings at code 16
.include benches/include/macro_fixture.spice

.include benches/include/chopping_pins.spice

* INPUT STATES
* (0,0) until 60 us, then (+,+), (+,-), (-,+), (-,-) held 54 us each. A reading is the last cx
* period of a hold, 43.5 us after the 0.5 us input edge.
vxp xs_p 0 pwl(0 1.65 60u 1.65 60.5u 1.675 168u 1.675 168.5u 1.625 276u 1.625)
vxn xs_n 0 pwl(0 1.65 60u 1.65 60.5u 1.625 168u 1.625 168.5u 1.675 276u 1.675)
vyp ys_p 0 pwl(0 1.65 60u 1.65 60.5u 1.675 114u 1.675 114.5u 1.625 168u 1.625 168.5u 1.675 222u 1.675 222.5u 1.625 276u 1.625)
vyn ys_n 0 pwl(0 1.65 60u 1.65 60.5u 1.625 114u 1.625 114.5u 1.675 168u 1.675 168.5u 1.625 222u 1.625 222.5u 1.675 276u 1.675)

.control
set num_threads=1
* xspice gates drop trtol to 1 for the whole circuit otherwise
set xtrtol=30
option method=gear reltol=5e-3
save v(outp) v(outn) v(xdut.co) i(vdd) i(vdig)
tran 200n 276u uic
let vout = v(outp) - v(outn)
wrdata chop.dat vout
* a frozen sequencer fails the run here instead of reading a wrong product
meas tran co_running when v(xdut.co)=0.6 cross=100
let co_running_us = co_running * 1e6
print co_running_us
meas tran ivdd avg i(vdd) from=104u to=114u
meas tran ivdig avg i(vdig) from=104u to=114u
let supply_ua = -(ivdd + ivdig) * 1e6
print supply_ua
.endc
.end
