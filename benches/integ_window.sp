integrator windows: held pavg against the demodulated TIA output, offset, ripple and supply
.include spice/integ.spice
.include benches/include/integ_window_stimulus.spice

* SUPPLIES
* The integrator has its own vdd source, so its current is read apart from the buffers'. Both
* supplies ramp in 2 us and the run starts from zero (uic), as the switch drivers' level-shifter latches leave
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
save v(pavgp) v(pavgn) i(vdd) v(xdut.vcm) v(vdd)
save v(xdut.xa) v(xdut.xab) v(xdut.ta) v(xdut.tab) v(xdut.xb) v(xdut.xbb) v(xdut.tb) v(xdut.tbb) v(xdut.c1) v(xdut.c1b) v(xdut.c2) v(xdut.c2b) v(xdut.run) v(xdut.runb) v(xdut.rst) v(xdut.rstb) v(xdut.s1) v(xdut.s1b) v(xdut.s2) v(xdut.s2b)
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

* BREAK BEFORE MAKE
* At each edge the incoming phase must not start (NMOS gate above 10 % of vdd, PMOS gate below 90 %)
* before the outgoing one has finished; a bank's transfer must stay off through the end of its track.
let lo = 0.1*v(vdd)
let hi = 0.9*v(vdd)
let bank_a_on = v(xdut.xa) - lo
let bank_a_op = v(xdut.xab) - hi
let bank_a_in = v(xdut.ta) - lo
let bank_a_ip = v(xdut.tab) - hi
meas tran bank_a_t1 when bank_a_on=0 td=14.99u fall=1
meas tran bank_a_t2 when bank_a_op=0 td=14.99u rise=1
meas tran bank_a_t3 when bank_a_in=0 td=14.99u rise=1
meas tran bank_a_t4 when bank_a_ip=0 td=14.99u fall=1
let bank_a_ns = (bank_a_t3 + bank_a_t4 - abs(bank_a_t3 - bank_a_t4) - bank_a_t1 - bank_a_t2 - abs(bank_a_t1 - bank_a_t2))/2*1e9
let bank_b_on = v(xdut.xb) - lo
let bank_b_op = v(xdut.xbb) - hi
let bank_b_in = v(xdut.tb) - lo
let bank_b_ip = v(xdut.tbb) - hi
meas tran bank_b_t1 when bank_b_on=0 td=17.49u fall=1
meas tran bank_b_t2 when bank_b_op=0 td=17.49u rise=1
meas tran bank_b_t3 when bank_b_in=0 td=17.49u rise=1
meas tran bank_b_t4 when bank_b_ip=0 td=17.49u fall=1
let bank_b_ns = (bank_b_t3 + bank_b_t4 - abs(bank_b_t3 - bank_b_t4) - bank_b_t1 - bank_b_t2 - abs(bank_b_t1 - bank_b_t2))/2*1e9
let ichop_up_on = v(xdut.c1) - lo
let ichop_up_op = v(xdut.c1b) - hi
let ichop_up_in = v(xdut.c2) - lo
let ichop_up_ip = v(xdut.c2b) - hi
meas tran ichop_up_t1 when ichop_up_on=0 td=12.49u fall=1
meas tran ichop_up_t2 when ichop_up_op=0 td=12.49u rise=1
meas tran ichop_up_t3 when ichop_up_in=0 td=12.49u rise=1
meas tran ichop_up_t4 when ichop_up_ip=0 td=12.49u fall=1
let ichop_up_ns = (ichop_up_t3 + ichop_up_t4 - abs(ichop_up_t3 - ichop_up_t4) - ichop_up_t1 - ichop_up_t2 - abs(ichop_up_t1 - ichop_up_t2))/2*1e9
let ichop_down_on = v(xdut.c2) - lo
let ichop_down_op = v(xdut.c2b) - hi
let ichop_down_in = v(xdut.c1) - lo
let ichop_down_ip = v(xdut.c1b) - hi
meas tran ichop_down_t1 when ichop_down_on=0 td=14.99u fall=1
meas tran ichop_down_t2 when ichop_down_op=0 td=14.99u rise=1
meas tran ichop_down_t3 when ichop_down_in=0 td=14.99u rise=1
meas tran ichop_down_t4 when ichop_down_ip=0 td=14.99u fall=1
let ichop_down_ns = (ichop_down_t3 + ichop_down_t4 - abs(ichop_down_t3 - ichop_down_t4) - ichop_down_t1 - ichop_down_t2 - abs(ichop_down_t1 - ichop_down_t2))/2*1e9
let irst_end_on = v(xdut.rst) - lo
let irst_end_op = v(xdut.rstb) - hi
let irst_end_in = v(xdut.run) - lo
let irst_end_ip = v(xdut.runb) - hi
meas tran irst_end_t1 when irst_end_on=0 td=12.49u fall=1
meas tran irst_end_t2 when irst_end_op=0 td=12.49u rise=1
meas tran irst_end_t3 when irst_end_in=0 td=12.49u rise=1
meas tran irst_end_t4 when irst_end_ip=0 td=12.49u fall=1
let irst_end_ns = (irst_end_t3 + irst_end_t4 - abs(irst_end_t3 - irst_end_t4) - irst_end_t1 - irst_end_t2 - abs(irst_end_t1 - irst_end_t2))/2*1e9
let xsign_down_on = v(xdut.s2) - lo
let xsign_down_op = v(xdut.s2b) - hi
let xsign_down_in = v(xdut.s1) - lo
let xsign_down_ip = v(xdut.s1b) - hi
meas tran xsign_down_t1 when xsign_down_on=0 td=12.49u fall=1
meas tran xsign_down_t2 when xsign_down_op=0 td=12.49u rise=1
meas tran xsign_down_t3 when xsign_down_in=0 td=12.49u rise=1
meas tran xsign_down_t4 when xsign_down_ip=0 td=12.49u fall=1
let xsign_down_ns = (xsign_down_t3 + xsign_down_t4 - abs(xsign_down_t3 - xsign_down_t4) - xsign_down_t1 - xsign_down_t2 - abs(xsign_down_t1 - xsign_down_t2))/2*1e9
let xsign_up_on = v(xdut.s1) - lo
let xsign_up_op = v(xdut.s1b) - hi
let xsign_up_in = v(xdut.s2) - lo
let xsign_up_ip = v(xdut.s2b) - hi
meas tran xsign_up_t1 when xsign_up_on=0 td=14.99u fall=1
meas tran xsign_up_t2 when xsign_up_op=0 td=14.99u rise=1
meas tran xsign_up_t3 when xsign_up_in=0 td=14.99u rise=1
meas tran xsign_up_t4 when xsign_up_ip=0 td=14.99u fall=1
let xsign_up_ns = (xsign_up_t3 + xsign_up_t4 - abs(xsign_up_t3 - xsign_up_t4) - xsign_up_t1 - xsign_up_t2 - abs(xsign_up_t1 - xsign_up_t2))/2*1e9
let gap_ns = bank_a_ns
let gap_ns = (gap_ns + bank_b_ns - abs(gap_ns - bank_b_ns))/2
let gap_ns = (gap_ns + ichop_up_ns - abs(gap_ns - ichop_up_ns))/2
let gap_ns = (gap_ns + ichop_down_ns - abs(gap_ns - ichop_down_ns))/2
let gap_ns = (gap_ns + irst_end_ns - abs(gap_ns - irst_end_ns))/2
let gap_ns = (gap_ns + xsign_down_ns - abs(gap_ns - xsign_down_ns))/2
let gap_ns = (gap_ns + xsign_up_ns - abs(gap_ns - xsign_up_ns))/2
meas tran xfr_a_end_track max v(xdut.xa) from=12.49u to=12.7u
meas tran xfr_b_end_track max v(xdut.xb) from=14.99u to=15.2u
let xfr_glitch_v = (xfr_a_end_track + xfr_b_end_track + abs(xfr_a_end_track - xfr_b_end_track))/2
print bank_a_ns bank_b_ns ichop_up_ns ichop_down_ns irst_end_ns xsign_down_ns xsign_up_ns gap_ns xfr_glitch_v
.endc
.end
