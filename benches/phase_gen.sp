phase generator timing at the chopper load
.param tclk=2.5u
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
vin cin 0 pulse(0 {vdig} 1u 2n 2n {2*tclk-2n} {4*tclk})
xbuf c cin vdig 0 sg13g2_buf_1
xdut vdd 0 vdig c p1 p1b p2 p2b phase_gen
xload vdd 0 ia ib oa ob p1 p1b p2 p2b chopper
via ia 0 1.65
vib ib 0 1.65
roa oa 0 1meg
rob ob 0 1meg
.control
set num_threads=1
option method=gear reltol=1e-4
tran 1n 22u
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
print gap_ns gap_max_ns skew_ns edge_ns supply_ua
.endc
.end
