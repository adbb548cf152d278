tia step settling area and slew after a full-scale reversal
.option method=gear reltol=1e-4
.param drive=1

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vref vref 0 1.2
ibias vdd ib_tia 2u

xdut vdd 0 inp inn outp outn vref ib_tia tia

* CORE OUTPUT STAND-INS
* The input current reverses from -1.6 to +1.6 uA differential at 1 us. The second run
* doubles it, which steers the input pair fully, to read the slew rate.
cinp inp 0 50f
cinn inn 0 50f
rinp inp vref 50meg
rinn inn vref 50meg
iinp 0 inp pwl(0 {-0.8u*drive} 1u {-0.8u*drive} 1.001u {0.8u*drive})
iinn 0 inn pwl(0 {0.8u*drive} 1u {0.8u*drive} 1.001u {-0.8u*drive})

* DEMODULATOR AND FILTER
* The chopper is held off, as the guarded demodulator is while the chain settles, and
* 1 GOhm gives the floating filter a DC level.
xchop vdd 0 outp outn chp chn 0 vdd 0 vdd chopper
xlpf chp chn fp fn 0 lpf
cloadp fp 0 2p
cloadn fn 0 2p
rholdp fp vref 1g
rholdn fn vref 1g

.control
set num_threads=1

* SUPPLY
* ibias is drawn from vsup, so this is the TIA's whole current with its bias input.
op
let supply_ua = -i(vsup) * 1e6
print supply_ua

* FULL-SCALE REVERSAL
tran 0.5n 3.5u 0 1n
let vd = v(outp) - v(outn)
meas tran before avg vd from=0.8u to=0.99u
meas tran after avg vd from=3.3u to=3.5u
let error = 1 - (vd - before)/(after - before)
meas tran area integ error from=1u to=3.5u
let b_ns = area*1e9
let step_mv = (after - before)*1e3
let rise = deriv(v(outp))
let fall = -deriv(v(outn))
meas tran rise_max max rise from=1u to=3u
meas tran fall_max max fall from=1u to=3u
let slope_v_us = min(rise_max, fall_max)*1e-6
print b_ns step_mv slope_v_us

* SLEW RATE
* The doubled reversal slews through the middle volt of each output, where its slope is
* the slew rate. Both figures are the slower of the two output edges.
alterparam drive=2
reset
tran 0.5n 3.5u 0 1n
meas tran rise_start when v(outp)=0.7 rise=1
meas tran rise_end when v(outp)=1.7 rise=1
meas tran fall_start when v(outn)=1.7 fall=1
meas tran fall_end when v(outn)=0.7 fall=1
let slew_v_us = 1e-6/max(rise_end - rise_start, fall_end - fall_start)
let slope_pct_slew = 100*tran1.slope_v_us/slew_v_us
print slew_v_us slope_pct_slew
.endc
.end
