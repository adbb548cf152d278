.include spice/ishkar_watt.spice

vref_src vref_s 0 1.2
rref vref_s vref 1k
cref vref 0 1p

* SUPPLIES
* Every run starts from zero (uic), so no operating point is needed. vdig is up in 2 us, so the
* sequencer, its buffers and the level shifters' inputs hold defined levels while vdd ramps in 10 us.
* With both supplies on one ramp the level-shifter latches resolved late, near vdd = 1.5 V, and runs
* stopped there with a timestep too small even at 25 ns steps.
vdd vdd 0 pwl(0 0 10u {vdd})
vdig vdig 0 pwl(0 0 2u {vdig})

* BREAKPOINTS THROUGH THE RAMP
* The kit's MOS model has no Newton limiting. Once the step had grown to the 200 ns output step, the
* blocks coming alive on the ramp sent Newton iterates far past the rails, to a NaN that every retry
* of the time point kept. This unconnected source puts a breakpoint every 200 ns from 2 to 12 us, which
* holds the step under about 80 ns there.
vramp_grid ramp_grid 0 pulse(0 1 2u 200n 200n 200n 800n 12)
rramp_grid ramp_grid 0 1meg

* ANALOG INPUTS
* Each deck drives xs_p, xs_n, ys_p, ys_n; the 1 kOhm source resistance is here.
rxp xs_p xp 1k
rxn xs_n xn 1k
ryp ys_p yp 1k
ryn ys_n yn 1k

* DIGITAL PINS
* Each deck drives s_clk, s_rst_n, s_chop_en, s_state1, s_state0, s_trim4..0 and s_load at vdig levels.
* Pins that move during a run go through kit buffers; chop_en and trim_d only change while nothing
* samples them, so they are driven through plain series resistors to keep the runs short.
xb_clk clk s_clk vdig 0 sg13g2_buf_1
xb_rst rst_n s_rst_n vdig 0 sg13g2_buf_1
xb_s1 chop_state1 s_state1 vdig 0 sg13g2_buf_1
xb_s0 chop_state0 s_state0 vdig 0 sg13g2_buf_1
xb_ld trim_load s_load vdig 0 sg13g2_buf_1
r_en chop_en s_chop_en 1k
r_t4 trim_d4 s_trim4 1k
r_t3 trim_d3 s_trim3 1k
r_t2 trim_d2 s_trim2 1k
r_t1 trim_d1 s_trim1 1k
r_t0 trim_d0 s_trim0 1k

xdut vdd 0 vdig vref xp xn yp yn outp outn clk rst_n chop_en chop_state1 chop_state0
+ trim_d4 trim_d3 trim_d2 trim_d1 trim_d0 trim_load ishkar_watt

* OUTPUT LOADS
cl_p outp 0 2p
cl_n outn 0 2p
