phase generator timing at the chopper load
.param tclk=2.5u
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}

* STIMULUS
* Two slow periods of c for the gap, edge and skew figures with hold low, then from 21 us c toggles
* on every clk edge, as co does, under a guard wave that is high for the first half of each clk period.
vin cin 0 pwl(0 0 1u 0 1.002u {vdig} 6u {vdig} 6.002u 0 11u 0 11.002u {vdig} 16u {vdig} 16.002u 0
+ 21u 0 21.002u {vdig} 23.5u {vdig} 23.502u 0 26u 0 26.002u {vdig} 28.5u {vdig} 28.502u 0 31u 0 31.002u {vdig})
vhold hin 0 pwl(0 0 21u 0 21.002u {vdig} 22.25u {vdig} 22.252u 0 23.5u 0 23.502u {vdig} 24.75u {vdig} 24.752u 0
+ 26u 0 26.002u {vdig} 27.25u {vdig} 27.252u 0 28.5u 0 28.502u {vdig} 29.75u {vdig} 29.752u 0 31u 0 31.002u {vdig})
xbuf c cin vdig 0 sg13g2_buf_1
xbufh hold hin vdig 0 sg13g2_buf_1

xdut vdd 0 vdig c hold p1 p1b p2 p2b phase_gen
xload vdd 0 ia ib oa ob p1 p1b p2 p2b chopper
via ia 0 1.65
vib ib 0 1.65
roa oa 0 1meg
rob ob 0 1meg
.control
set num_threads=1
option method=gear reltol=1e-4
tran 1n 32u
let half = v(vdd)[0]/2
let chalf = v(vdig)[0]/2
let lo = v(vdd)[0]*0.1
let hi = v(vdd)[0]*0.9
meas tran tc_rise when v(c)=chalf rise=2
meas tran tp1_off when v(p1)=half fall=2
meas tran tp2_on when v(p2)=half rise=2
meas tran tc_fall when v(c)=chalf fall=2
meas tran tp2_off when v(p2)=half fall=2
meas tran tp1_on when v(p1)=half rise=2
meas tran p1_rise trig v(p1) val=lo rise=2 targ v(p1) val=hi rise=2
meas tran p2_rise trig v(p2) val=lo rise=2 targ v(p2) val=hi rise=2
meas tran p1_fall trig v(p1) val=hi fall=2 targ v(p1) val=lo fall=2
meas tran p2_fall trig v(p2) val=hi fall=2 targ v(p2) val=lo fall=2
let gap_rise = (tp2_on - tp1_off)*1e9
let gap_fall = (tp1_on - tp2_off)*1e9
let gap_ns = min(gap_rise, gap_fall)
let gap_max_ns = max(gap_rise, gap_fall)
let delay_rise = (tp1_off + tp2_on)/2 - tc_rise
let delay_fall = (tp2_off + tp1_on)/2 - tc_fall
let skew_ns = abs(delay_rise - delay_fall)*1e9
let edge_ns = max(max(p1_rise, p2_rise), max(p1_fall, p2_fall))*1e9
meas tran ivdd avg i(vdd) from=2u to=22u
let supply_ua = -ivdd*1e6

* HOLD
* Both phases must stay off while hold is high. Each window starts 20 ns after the hold edge, once
* the phase that was on has fallen.
let both = (v(p1) + v(p2) + abs(v(p1) - v(p2)))/2
meas tran held1 max both from=21.02u to=22.25u
meas tran held2 max both from=23.52u to=24.75u
meas tran held3 max both from=26.02u to=27.25u
meas tran held4 max both from=28.52u to=29.75u
let hold_phase_v = max(max(held1, held2), max(held3, held4))
meas tran th_fall when v(hold)=chalf fall=1 td=22u
meas tran tw2_on when v(p2)=half rise=1 td=22u
meas tran tw2_off when v(p2)=half fall=1 td=22.5u
meas tran tw1_on when v(p1)=half rise=1 td=24.5u
meas tran tw1_off when v(p1)=half fall=1 td=25u
let hold_on_ns = (tw2_on - th_fall)*1e9
let window_skew_ns = abs((tw2_off - tw2_on) - (tw1_off - tw1_on))*1e9
print gap_ns gap_max_ns skew_ns edge_ns supply_ua hold_phase_v hold_on_ns window_skew_ns
.endc
.end
