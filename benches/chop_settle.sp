ishkar-watt chain residual at the end of the demodulator guard, chopping
.include benches/include/macro_fixture.spice

* 400 kHz clock at 45 % duty, so the guard ends 1.125 us after each rising edge
vclk s_clk 0 pulse(0 {vdig} 1.25u 2n 2n 1.123u 2.5u)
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

* full scale on both inputs, so every chopping edge reverses the product
vxp xs_p 0 1.675
vxn xs_n 0 1.625
vyp ys_p 0 1.675
vyn ys_n 0 1.625

.control
set num_threads=1
* xspice gates drop trtol to 1 for the whole circuit otherwise
set xtrtol=7
* a run that stops with a timestep too small is repeated (tools/deck.py --ladder)
option method=gear reltol=1e-3
save v(xdut.xanalog.tiap) v(xdut.xanalog.tian) v(xdut.guard)
tran 10n 43.8u uic
let vtia = v(xdut.xanalog.tiap) - v(xdut.xanalog.tian)

* RESIDUAL AT EACH GUARD END
* Rising clk edges 9 to 16 (23.75 to 41.25 us), two whole cx periods. The chain is taken as settled
* at the next rising edge, before the input choppers move again. Each meas result is dropped before
* the next edge because a failed meas keeps its old value.
let worst = 0
let edge = 9
repeat 8
  let t_rise = 1.251e-6 + edge * 2.5e-6
  let t_next = t_rise + 2.5e-6
  unlet t_guard v_start v_guard v_end
  meas tran t_guard when v(xdut.guard)=0.6 fall=1 from=$&t_rise to=$&t_next
  meas tran v_start find vtia at=$&t_rise
  meas tran v_guard find vtia at=$&t_guard
  meas tran v_end find vtia at=$&t_next
  let residual = abs(v_guard - v_end) / abs(v_end - v_start) * 100
  let worst = max(worst, residual)
  let edge = edge + 1
end
let chop_residual_pct = worst
print chop_residual_pct
.endc
.end
