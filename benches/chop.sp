ishkar-watt chopped readings at code 16
.include benches/include/macro_fixture.spice
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}

.include benches/include/chopping_pins.spice

* INPUT STATES
* (0,0), (+,+), (+,-), (-,+), (-,-), each held 60 us; readings are the last cx period of each hold.
vxp xs_p 0 pwl(0 1.65 60u 1.65 61u 1.675 180u 1.675 181u 1.625 300u 1.625)
vxn xs_n 0 pwl(0 1.65 60u 1.65 61u 1.625 180u 1.625 181u 1.675 300u 1.675)
vyp ys_p 0 pwl(0 1.65 60u 1.65 61u 1.675 120u 1.675 121u 1.625 180u 1.625 181u 1.675 240u 1.675 241u 1.625 300u 1.625)
vyn ys_n 0 pwl(0 1.65 60u 1.65 61u 1.625 120u 1.625 121u 1.675 180u 1.675 181u 1.625 240u 1.625 241u 1.675 300u 1.675)

.control
set num_threads=1
option method=gear reltol=1e-4
save v(outp) v(outn) i(vdd) i(vdig)
tran 10n 300u
let vout = v(outp) - v(outn)
wrdata chop.dat vout
meas tran ivdd avg i(vdd) from=110u to=120u
meas tran ivdig avg i(vdig) from=110u to=120u
let supply_ua = -(ivdd + ivdig) * 1e6
print supply_ua
.endc
.end
