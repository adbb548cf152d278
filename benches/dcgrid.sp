ishkar-watt DC grid with static choppers, four states
.include benches/include/macro_fixture.spice

* Static choppers: chop_state steps through 00, 01, 10, 11 every 25 points.
* Each point holds 15 us and is read over its last cx period. The reading is taken at the TIA
* outputs with the demodulator's static sign (co high crosses it). The demodulator node itself
* also carries the filter's charging current through the switches' on-resistance, which decays
* with the closed filter's 2.7 us and moved its readings by up to 1.4 mV inside the window.
* The stimulus file also carries the clock bursts that load each static state.
vrst s_rst_n 0 pwl(0 0 12u 0 12.01u {vdig})
ven s_chop_en 0 0
vt4 s_trim4 0 0
vt3 s_trim3 0 0
vt2 s_trim2 0 0
vt1 s_trim1 0 0
vt0 s_trim0 0 0
vld s_load 0 0
.include benches/include/dcgrid_stimulus.spice

.control
set num_threads=1
* xspice gates drop trtol to 1 for the whole circuit otherwise
set xtrtol=7
option method=gear reltol=1e-3
save v(xdut.xanalog.tiap) v(xdut.xanalog.tian) v(xdut.xanalog.demp) v(xdut.xanalog.demn) v(xdut.co) v(xdut.cx) v(xdut.cy)
tran 200n 1520u uic
let vout = (v(xdut.xanalog.tiap) - v(xdut.xanalog.tian)) * (1 - 2 * (v(xdut.co) gt 0.6))
wrdata dcgrid.dat vout
* the demodulator node checks the sign of each reading
let vdem = v(xdut.xanalog.demp) - v(xdut.xanalog.demn)
wrdata dcgrid_demodulator.dat vdem
wrdata dcgrid_state.dat v(xdut.cx) v(xdut.cy)
.endc
.end
