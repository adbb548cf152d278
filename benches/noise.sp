ishkar-watt input noise on x, static choppers, y at 50 mV
.include spice/ishkar_watt.spice
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
vref_src vref_s 0 1.2
rref vref_s vref 1k

* static straight state and code 16 through kit buffers
vlow s_low 0 0
vhigh s_high 0 {vdig}
xb_cx cx s_low vdig 0 sg13g2_buf_1
xb_cy cy s_low vdig 0 sg13g2_buf_1
xb_co co s_low vdig 0 sg13g2_buf_1
xb_g guard s_low vdig 0 sg13g2_buf_1
xb_t4 t4 s_high vdig 0 sg13g2_buf_1
xb_t3 t3 s_low vdig 0 sg13g2_buf_1
xb_t2 t2 s_low vdig 0 sg13g2_buf_1
xb_t1 t1 s_low vdig 0 sg13g2_buf_1
xb_t0 t0 s_low vdig 0 sg13g2_buf_1

vxc xs_n 0 1.65
vxd xs_p xs_n dc 0 ac 1
vyp ys_p 0 1.675
vyn ys_n 0 1.625
rxp xs_p xp 1k
rxn xs_n xn 1k
ryp ys_p yp 1k
ryn ys_n yn 1k

xchain vdd 0 vdig vref xp xn yp yn outp outn cx cy co guard t4 t3 t2 t1 t0 ishkar_watt_analog
cl_p outp 0 2p
cl_n outn 0 2p

.control
set num_threads=1
* the operating point falls back to a transient one; the log shows that the phases sit at the rails
* a 2 ns step in that transient avoids the Newton overshoot that stops it (see Simulation in the README)
optran 1 1 1 2n 10u 0
op
print v(xchain.px1) v(xchain.px2) v(xchain.py1) v(xchain.py2) v(xchain.po1) v(xchain.po2)
* white floor at the chopping frequency, where the chopped chain puts the 1 kHz band
noise v(outp,outn) vxd lin 3 99k 101k
setplot noise1
let vn_x_nv = inoise_spectrum[1] * 1e9
print vn_x_nv
.endc
.end
