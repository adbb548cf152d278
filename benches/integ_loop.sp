integrator op-amp loop gain during a transfer and while holding
*@loop pm_xfer_deg xt dm ocp:XMNO1.3,XMPO1.3,XMNO3.3,XMPO3.3 ocn:XMNO2.3,XMPO2.3,XMNO4.3,XMPO4.3 ugb=ugb_xfer_mhz
*@loop pm_cm_xfer_deg xt cm ocp:XMNO1.3,XMPO1.3,XMNO3.3,XMPO3.3 ocn:XMNO2.3,XMPO2.3,XMNO4.3,XMPO4.3
*@loop pm_hold_deg xh dm ocp:XMNO1.3,XMPO1.3,XMNO3.3,XMPO3.3 ocn:XMNO2.3,XMPO2.3,XMNO4.3,XMPO4.3 ugb=ugb_hold_mhz dc=gain_hold_db
*@loop pm_cm_hold_deg xh cm ocp:XMNO1.3,XMPO1.3,XMNO3.3,XMPO3.3 ocn:XMNO2.3,XMPO2.3,XMNO4.3,XMPO4.3

.option method=gear reltol=1e-4

* SUPPLY AND BIAS
* Each op-amp has the integrator's own resistor-defined bias sink.
vsup vdd 0 {vdd}
vref vref 0 1.2
vhi hi 0 {vdd}
xsrc_t ibt vrqt srt 0 sg13_hv_nmos w=20u l=1u ng=1 m=1
xrsrc_t srt 0 0 rppd w=0.5e-6 l=2290e-6 m=1 b=0
xsrc_h ibh vrqh srh 0 sg13_hv_nmos w=20u l=1u ng=1 m=1
xrsrc_h srh 0 0 rppd w=0.5e-6 l=2290e-6 m=1 b=0

* TIA OUTPUTS AT THEIR COMMON MODE
vtia tia 0 1.2
rtp tia tiap 5k
rtn tia tian 5k

* TRANSFER
* One bank delivers Cs through the straight polarity chopper; Ca returns through the closed reset
* switches' normal path. The op-amp's choppers are held straight.
xt hi 0 sumpt sumnt outpt outnt vref vrqt vcmt ibt hi 0 hi 0 0 hi integ_ota
xst hi 0 tiap tian vcmt buspt busnt 0 hi hi 0 toppt botpt topnt botnt sampler
xcspt toppt botpt cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcsnt topnt botnt cap_cmim w=8.1e-6 l=8.1e-6 m=1
xpt hi 0 buspt busnt sumnt sumpt hi 0 0 hi chopper
xcapt sumnt capt cap_cmim w=36.2e-6 l=36.2e-6 m=1
xcant sumpt cant cap_cmim w=36.2e-6 l=36.2e-6 m=1
xrnpt capt hi outpt 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xrppt capt 0 outpt hi sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xrnnt cant hi outnt 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xrpnt cant 0 outnt hi sg13_hv_pmos w=2u l=0.45u ng=1 m=1
cvt vcmt 0 0.5p
clpt outpt 0 2p
clnt outnt 0 2p

* HOLD
* Both banks are open; the bus stays on the summing nodes.
xh hi 0 sumph sumnh outph outnh vref vrqh vcmh ibh hi 0 hi 0 0 hi integ_ota
xsh hi 0 tiap tian vcmh busph busnh 0 hi 0 hi topph botph topnh botnh sampler
xcsph topph botph cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcsnh topnh botnh cap_cmim w=8.1e-6 l=8.1e-6 m=1
xph hi 0 busph busnh sumnh sumph hi 0 0 hi chopper
xcaph sumnh caph cap_cmim w=36.2e-6 l=36.2e-6 m=1
xcanh sumph canh cap_cmim w=36.2e-6 l=36.2e-6 m=1
xrnph caph hi outph 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xrpph caph 0 outph hi sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xrnnh canh hi outnh 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xrpnh canh 0 outnh hi sg13_hv_pmos w=2u l=0.45u ng=1 m=1
cvh vcmh 0 0.5p
clph outph 0 2p
clnh outnh 0 2p
.end
