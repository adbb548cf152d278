ishkar-watt product terms of 10 and 11 kHz tones at code 16
.include benches/include/macro_fixture.spice
.include benches/include/chopping_pins.spice
.include benches/include/edge_steps.spice
.include benches/include/ramp_steps.spice

* 50 mV differential tones, 25 mV on each side
vxp xs_p 0 sin(1.65 0.025 10k)
vxn xs_n 0 sin(1.65 -0.025 10k)
vyp ys_p 0 sin(1.65 0.025 11k)
vyn ys_n 0 sin(1.65 -0.025 11k)

.control
set num_threads=1
* xspice gates drop trtol to 1 for the whole circuit otherwise
set xtrtol=15
option method=gear reltol=2e-3
save v(outp) v(outn) v(xdut.co)
tran 200n 1.1m uic
let vout = v(outp) - v(outn)
wrdata tones.dat vout
* a frozen sequencer fails the run here instead of reading a wrong product
meas tran co_running when v(xdut.co)=0.6 cross=400
let co_running_us = co_running * 1e6
print co_running_us
.endc
.end
