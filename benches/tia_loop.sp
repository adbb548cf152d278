tia loop gain with the core, chopper and filter loads
*@loop pm_diff_deg xdut dm outp:rppd~*,cap_cmim~inn,cap_cmim~cm outn:rppd~*,cap_cmim~inp,cap_cmim~cm ugb=ugb_mhz
*@loop pm_cm_deg xdut cm outp:rppd~*,cap_cmim~inn,cap_cmim~cm outn:rppd~*,cap_cmim~inp,cap_cmim~cm dc=cm_gain_db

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

* DEMODULATOR AND FILTER
* The chopper is held in its straight state.
xchop vdd 0 outp outn chp chn vdd 0 0 vdd chopper
xlpf chp chn fp fn 0 lpf
cloadp fp 0 2p
cloadn fn 0 2p
.end
