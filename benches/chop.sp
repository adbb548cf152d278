ishkar-watt chopped readings at code 16
.include benches/include/macro_fixture.spice

.include benches/include/chopping_pins.spice

* INPUT STATES
* (0,0), (+,+), (+,-), (-,+), (-,-); the first ends at 75 us and each other holds 55 us.
* Readings are the last cx period of each hold, 43 us or more after the change.
vxp xs_p 0 pwl(0 1.65 75u 1.65 76u 1.675 185u 1.675 186u 1.625 295u 1.625)
vxn xs_n 0 pwl(0 1.65 75u 1.65 76u 1.625 185u 1.625 186u 1.675 295u 1.675)
vyp ys_p 0 pwl(0 1.65 75u 1.65 76u 1.675 130u 1.675 131u 1.625 185u 1.625 186u 1.675 240u 1.675 241u 1.625 295u 1.625)
vyn ys_n 0 pwl(0 1.65 75u 1.65 76u 1.625 130u 1.625 131u 1.675 185u 1.675 186u 1.625 240u 1.625 241u 1.675 295u 1.675)

.control
set num_threads=1
option method=trap reltol=1e-3
save v(outp) v(outn) i(vdd) i(vdig)
tran 200n 295u uic
let vout = v(outp) - v(outn)
wrdata chop.dat vout
meas tran ivdd avg i(vdd) from=120u to=130u
meas tran ivdig avg i(vdig) from=120u to=130u
let supply_ua = -(ivdd + ivdig) * 1e6
print supply_ua
.endc
.end
