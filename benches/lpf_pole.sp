output filter pole through the static demodulator with 2 pF loads
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
vlow s_low 0 0
xb_co co s_low vdig 0 sg13g2_buf_1
xpg vdd 0 vdig co s_low p1 p1b p2 p2b phase_gen
vcm cm 0 1.2
vdrive inp cm dc 0 ac 0.5
vdriven cm inn dc 0 ac 0.5
xch vdd 0 inp inn demp demn p1 p1b p2 p2b chopper
xf demp demn outp outn 0 lpf
cl_p outp 0 2p
cl_n outn 0 2p

.control
set num_threads=1
ac dec 100 100 1meg
let gain = db(v(outp) - v(outn))
meas ac dc_db find gain at=100
let drop = dc_db - 3.0103
meas ac pole when gain=drop
let pole_khz = pole / 1e3
meas ac h21 find gain at=21k
let h21_ratio = 10^((h21 - dc_db) / 20)
print pole_khz h21_ratio
.endc
.end
