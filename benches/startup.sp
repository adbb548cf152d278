ishkar-watt start-up from a 10 us ramp of both supplies
.include benches/include/macro_fixture.spice
vclk s_clk 0 pulse(0 {vdig} 1.25u 2n 2n 1.248u 2.5u)
vrst s_rst_n 0 pwl(0 0 12u 0 12.01u {vdig})
ven s_chop_en 0 {vdig}
vs1 s_state1 0 0
vs0 s_state0 0 0
vt4 s_trim4 0 0
vt3 s_trim3 0 0
vt2 s_trim2 0 0
vt1 s_trim1 0 0
vt0 s_trim0 0 0
vld s_load 0 0
vxp xs_p 0 1.65
vxn xs_n 0 1.65
vyp ys_p 0 1.65
vyn ys_n 0 1.65

.control
set num_threads=1
* xspice gates drop trtol to 1 for the whole circuit otherwise
set xtrtol=30
* a run that stops with a timestep too small is repeated (tools/deck.py --ladder)
option method=gear reltol=5e-3
save v(outp) v(outn) v(xdut.xanalog.ibias_a) v(xdut.xanalog.tiap) v(xdut.xanalog.tian)
tran 200n 150u uic
* settled values from the last 20 us
meas tran bias_final avg v(xdut.xanalog.ibias_a) from=130u to=150u
meas tran cm_final avg v(outp) from=130u to=150u
let bias_err = abs(v(xdut.xanalog.ibias_a) - bias_final) / bias_final
let cm_err = abs((v(outp) + v(outn)) / 2 - cm_final)
* last exit from a 1 % band on the core bias node and a 10 mV band on the output common mode
meas tran t_bias when bias_err=0.01 cross=last
meas tran t_cm when cm_err=0.01 cross=last
let settle_us = max(t_bias, t_cm) * 1e6
print settle_us
.endc
.end
