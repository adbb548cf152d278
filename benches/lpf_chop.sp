output filter pole through the guarded demodulator, chopping, with 2 pF loads
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}

* CO AND GUARD
* co toggles on every rising clk edge, and guard is high for the first half of each 2.5 us period.
vco s_co 0 pulse(0 {vdig} 2.5u 2n 2n 2.498u 5u)
vguard s_guard 0 pulse(0 {vdig} 0 2n 2n 1.248u 2.5u)
xb_co co s_co vdig 0 sg13g2_buf_1
xb_g guard s_guard vdig 0 sg13g2_buf_1
xpg vdd 0 vdig co guard p1 p1b p2 p2b phase_gen

* DRIVE
* A 25 kHz product at the TIA outputs, crossed while co is high, so that the demodulated input of the
* filter is the plain sine. The sign changes 100 ns after each co edge, inside the guard.
vsign sign 0 pulse(1 -1 2.6u 2n 2n 2.498u 5u)
bp inp 0 v = 1.2 + 0.25*v(sign)*sin(2*pi*25e3*time)
bn inn 0 v = 1.2 - 0.25*v(sign)*sin(2*pi*25e3*time)
xch vdd 0 inp inn demp demn p1 p1b p2 p2b chopper
xf demp demn outp outn 0 lpf
cl_p outp 0 2p
cl_n outn 0 2p

.control
set num_threads=1
option method=gear reltol=1e-4
tran 10n 120u

* AMPLITUDE AT 25 KHZ
* Two periods from 40 us, 32 clk periods, so the 400 kHz ripple averages out of both products.
let vout = v(outp) - v(outn)
let in_phase = vout*sin(2*pi*25e3*time)
let quadrature = vout*cos(2*pi*25e3*time)
meas tran sum_in_phase integ in_phase from=40u to=120u
meas tran sum_quadrature integ quadrature from=40u to=120u
let h25_ratio = 2*sqrt(sum_in_phase^2 + sum_quadrature^2)/80u/0.5
let pole_khz = 25/sqrt(1/h25_ratio^2 - 1)
meas tran mean_out avg vout from=40u to=120u
print h25_ratio pole_khz mean_out
.endc
.end
