tia step settling area
.option method=gear reltol=1e-4

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vref vref 0 1.2
ibias vdd ib_tia 2u

xdut vdd 0 inp inn outp outn vref ib_tia tia

* CORE OUTPUT STAND-INS
cinp inp 0 50f
cinn inn 0 50f
rinp inp vref 50meg
rinn inn vref 50meg
iinp 0 inp pulse(0 0.25u 1u 1n 1n 10u 20u)
iinn 0 inn pulse(0 -0.25u 1u 1n 1n 10u 20u)

* DEMODULATOR AND FILTER
xchop vdd 0 outp outn chp chn vdd 0 0 vdd chopper
xlpf chp chn fp fn 0 lpf
cloadp fp 0 2p
cloadn fn 0 2p

.control
set num_threads=1
tran 0.5n 3.5u 0 1n
let vd = v(outp) - v(outn)
meas tran before avg vd from=0.8u to=0.99u
meas tran after avg vd from=3.3u to=3.5u
let error = 1 - (vd - before)/(after - before)
meas tran area integ error from=1u to=3.5u
let b_ns = area*1e9
let step_mv = (after - before)*1e3
print b_ns step_mv
.endc
.end
