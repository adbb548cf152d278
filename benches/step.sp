ishkar-watt chain step settling area, choppers static
.include benches/include/macro_fixture.spice
* four clock edges after reset load the static state; the clock then stops to keep the run short
vclk s_clk 0 pwl(0 0 13.098u 0 13.1u {vdig} 14.35u {vdig} 14.352u 0 15.598u 0 15.6u {vdig} 16.85u {vdig} 16.852u 0
+ 18.098u 0 18.1u {vdig} 19.35u {vdig} 19.352u 0 20.598u 0 20.6u {vdig} 21.85u {vdig} 21.852u 0)
vrst s_rst_n 0 pwl(0 0 12u 0 12.01u {vdig})
ven s_chop_en 0 0
vs1 s_state1 0 0
vs0 s_state0 0 0
vt4 s_trim4 0 0
vt3 s_trim3 0 0
vt2 s_trim2 0 0
vt1 s_trim1 0 0
vt0 s_trim0 0 0
vld s_load 0 0

* x steps from -50 to +50 mV at 40 us with y at +50 mV; 1 ns edge
vxp xs_p 0 pwl(0 1.625 40u 1.625 40.001u 1.675)
vxn xs_n 0 pwl(0 1.675 40u 1.675 40.001u 1.625)
vyp ys_p 0 1.675
vyn ys_n 0 1.625

.control
set num_threads=1
* xspice gates drop trtol to 1 for the whole circuit otherwise
set xtrtol=7
option method=gear reltol=1e-3
save v(xdut.xanalog.demp) v(xdut.xanalog.demn) v(xdut.xanalog.tiap) v(xdut.xanalog.tian)
tran 10n 50u uic
let vout = v(xdut.xanalog.demp) - v(xdut.xanalog.demn)
meas tran before avg vout from=35u to=40u
meas tran after avg vout from=47u to=50u
let error = (after - vout) / (after - before)
meas tran area integ error from=40u to=47u
let b_ns = area * 1e9

* RESIDUAL AT THE END OF THE GUARD
* Read at the TIA outputs, which the demodulator takes when it closes, 1.125 us after the step (the
* guard at 45 % clk duty). The demodulator node here also carries the static filter's charging current.
let vtia = v(xdut.xanalog.tiap) - v(xdut.xanalog.tian)
meas tran tia_before avg vtia from=35u to=40u
meas tran tia_after avg vtia from=47u to=50u
meas tran tia_guard_end find vtia at=41.125u
let residual_pct = abs(tia_after - tia_guard_end) / abs(tia_after - tia_before) * 100
print b_ns residual_pct
.endc
.end
