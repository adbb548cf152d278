ishkar-watt chain settling after one chopping edge, choppers static
.include benches/include/macro_fixture.spice

* STATIC STATE
* Reset loads state 00. At the clk edge at 40 us the state steps to 10, which flips cy and co together
* as a chopping edge does, so the TIA output reverses while the demodulated output stays put and the
* filter draws almost no current from the TIA.
vclk s_clk 0 pwl(0 0 13.098u 0 13.1u {vdig} 14.35u {vdig} 14.352u 0 15.598u 0 15.6u {vdig} 16.85u {vdig} 16.852u 0
+ 18.098u 0 18.1u {vdig} 19.35u {vdig} 19.352u 0 20.598u 0 20.6u {vdig} 21.85u {vdig} 21.852u 0
+ 39.998u 0 40u {vdig} 41.25u {vdig} 41.252u 0)
vrst s_rst_n 0 pwl(0 0 12u 0 12.01u {vdig})
ven s_chop_en 0 0
vs1 s_state1 0 pwl(0 0 39u 0 39.01u {vdig})
vs0 s_state0 0 0
vt4 s_trim4 0 0
vt3 s_trim3 0 0
vt2 s_trim2 0 0
vt1 s_trim1 0 0
vt0 s_trim0 0 0
vld s_load 0 0

* FULL SCALE
vxp xs_p 0 1.675
vxn xs_n 0 1.625
vyp ys_p 0 1.675
vyn ys_n 0 1.625

.control
set num_threads=1
* xspice gates drop trtol to 1 for the whole circuit otherwise
set xtrtol=7
option method=gear reltol=1e-3
save v(xdut.xanalog.tiap) v(xdut.xanalog.tian) v(outp) v(outn)
tran 10n 50u uic
let vtia = v(xdut.xanalog.tiap) - v(xdut.xanalog.tian)
let vout = v(outp) - v(outn)
wrdata edge.dat vtia vout
.endc
.end
