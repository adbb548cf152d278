integrator windows: held pavg against the demodulated TIA output, offset, ripple and supply
.include spice/integ.spice
.include benches/include/integ_window_stimulus.spice

* SUPPLIES
* The integrator has its own vdd source, so its current is read apart from the buffers'. Both
* supplies ramp in 2 us and the run starts from zero (uic), as the phase generators' latches leave
* the operating point without a solution.
vdd vdd 0 pwl(0 0 2u {vdd})
vdig vdig 0 pwl(0 0 2u {vdig})
vref_src vref_s 0 1.2
rref vref_s vref 1k
cref vref 0 1p

* TIA OUTPUTS
* A chopped square wave, demodulated amplitude +1 V and then 0 V in two windows, through the
* TIA's closed-loop output resistance and its filter and wire loads.
rtp s_tiap tiap 5k
rtn s_tian tian 5k
ctp tiap 0 0.3p
ctn tian 0 0.3p

* SEQUENCER OUTPUTS
xb_en int_en s_int_en vdig 0 sg13g2_buf_1
xb_ta trk_a s_trk_a vdig 0 sg13g2_buf_1
xb_ha hld_a s_hld_a vdig 0 sg13g2_buf_1
xb_tb trk_b s_trk_b vdig 0 sg13g2_buf_1
xb_hb hld_b s_hld_b vdig 0 sg13g2_buf_1
xb_xs xsign s_xsign vdig 0 sg13g2_buf_1
xb_ic ichop s_ichop vdig 0 sg13g2_buf_1
xb_ir irst s_irst vdig 0 sg13g2_buf_1

xdut vdd 0 vdig vref tiap tian pavgp pavgn int_en trk_a hld_a trk_b hld_b xsign ichop irst integ

* TIMESTEP BREAKPOINTS
* Unconnected sources put a breakpoint every 5 ns for 55 ns after each clk edge, rising and falling.
* Without them the run stopped with a timestep too small at vref 38 ns after a rising edge, as a
* phase generator's delayed phase closed. With them, three of eight mismatch samples still stopped
* at reltol 1e-3, so the run is at 1e-4.
vbr1 br1 0 pulse(0 1 0 5n 5n 5n 2.5u)
vbr2 br2 0 pulse(0 1 20n 5n 5n 5n 2.5u)
vbr3 br3 0 pulse(0 1 40n 5n 5n 5n 2.5u)
vbf1 bf1 0 pulse(0 1 1.375u 5n 5n 5n 2.5u)
vbf2 bf2 0 pulse(0 1 1.395u 5n 5n 5n 2.5u)
vbf3 bf3 0 pulse(0 1 1.415u 5n 5n 5n 2.5u)
rbr1 br1 0 1meg
rbr2 br2 0 1meg
rbr3 br3 0 1meg
rbf1 bf1 0 1meg
rbf2 bf2 0 1meg
rbf3 bf3 0 1meg

* ADC LOADS
cl_p pavgp 0 2p
cl_n pavgn 0 2p

.control
set num_threads=1
option method=gear reltol=1e-4
save v(pavgp) v(pavgn) i(vdd) v(xdut.vcm)
tran 5n 130u uic

* HELD WINDOWS
* pavg_valid is high in periods 21 to 23 of each window; each reading skips the first 50 ns after
* the period-21 edge, where the last transfer's phase opens.
let pavg = v(pavgp) - v(pavgn)
meas tran held_pos avg pavg from=62.55u to=70u
meas tran held_zero avg pavg from=122.55u to=130u
meas tran pp_pos pp pavg from=62.55u to=70u
meas tran pp_zero pp pavg from=122.55u to=130u
meas tran cm_p avg v(pavgp) from=62.55u to=70u
meas tran cm_n avg v(pavgn) from=62.55u to=70u
let pavg_cm_v = (cm_p + cm_n)/2

* The first window also carries the start-up from int_en low. The gain is read against the second
* window's offset; FS is 1 V.
let gain_pct = (held_pos - held_zero - 1)*100
let gain_err_pct = abs(gain_pct)
let offset_pct_fs = abs(held_zero)*100
let ripple_mv = max(pp_pos, pp_zero)*1e3

* SUPPLY
meas tran idle avg i(vdd) from=6u to=10u
meas tran running avg i(vdd) from=70u to=130u
let supply_off_ua = -idle*1e6
let supply_on_ua = -running*1e6
print held_pos held_zero pavg_cm_v gain_pct gain_err_pct offset_pct_fs ripple_mv supply_off_ua supply_on_ua
.endc
.end
