tia operating point at the full-scale output of code 0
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
iinp 0 inp dc 0.976u
iinn 0 inn dc -0.976u

* DEMODULATOR AND FILTER
xchop vdd 0 outp outn chp chn vdd 0 0 vdd chopper
xlpf chp chn fp fn 0 lpf
cloadp fp 0 2p
cloadn fn 0 2p

.control
set num_threads=1
op
let swing_p_v = v(outp) - v(vref)
let swing_n_v = v(vref) - v(outn)
let cm_error_mv = ((v(outp) + v(outn))/2 - v(vref))*1e3
print swing_p_v swing_n_v cm_error_mv
.endc
.end
