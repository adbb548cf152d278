* 400 kHz clock, reset released at 12 us, chopping on, code 16 from reset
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
