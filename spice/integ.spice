.subckt integ vdd vss vdig vref tiap tian pavgp pavgn int_en trk_a hld_a trk_b hld_b xsign ichop irst

* BIAS
* The op-amp's 0.45 uA is set by the filtered vref across an rppd less one Vgs, drawn only while MEN in
* integ_ota conducts. A copy from the bias block would need a new bias port in the macro top.
xmsrc ibias vrefq srs vss sg13_hv_nmos w=20u l=1u ng=1 m=1
xrsrc srs vss vss rppd w=0.5e-6 l=2290e-6 m=1 b=0

* SWITCH DRIVERS
* Each p1 conducts while its c is low and each p2 while c is high, with a break of a few gate delays
* between them. int_en only enables, so a plain level shifter and driver serves it.
xdr_en vdd vss vdig int_en en enb level_driver
xnl_a vdd vss vdig trk_a hld_a xa xab ta tab nonoverlap_hold
xnl_b vdd vss vdig trk_b hld_b xb xbb tb tbb nonoverlap_hold
xnl_c vdd vss vdig ichop c1 c1b c2 c2b nonoverlap
xnl_r vdd vss vdig irst run runb rst rstb nonoverlap
xnl_s vdd vss vdig xsign s1 s1b s2 s2b nonoverlap

* SAMPLING BANKS AND POLARITY CHOPPER
* A bank delivers minus Cs times its sample onto busp, so the straight path takes busp to the
* inverting input, sumn, whose Ca returns from pavgp.
xsa vdd vss tiap tian vcm busp busn ta tab xa xab topp_a botp_a topn_a botn_a sampler
xsb vdd vss tiap tian vcm busp busn tb tbb xb xbb topp_b botp_b topn_b botn_b sampler
xpol vdd vss busp busn sumn sump s1 s1b s2 s2b chopper

* OP-AMP
xota vdd vss sump sumn pavgp pavgn vref vrefq vcm ibias en enb c1 c1b c2 c2b integ_ota

* CAPACITOR ARRAY
* Ca (20 units a side) and the four Cs units of both banks in one common-centroid array of
* cap_cmim units with a dummy ring, so that the ratio Cs/Ca is one of unit counts.
xcaps sumn capp sump capn topp_a botp_a topn_a botn_a topp_b botp_b topn_b botn_b vss integ_caps

* RESET
* During irst the op-amp runs in unity gain and the output plates of Ca sit on vcm, so Ca stores
* the offset of the reset's chopper state, which the hold has again after 20 toggles.
xmrn_p capp run pavgp vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xmrp_p capp runb pavgp vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xmrn_n capn run pavgn vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xmrp_n capn runb pavgn vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xmcm_p capp rst vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmcm_n capn rst vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmun_p pavgp rst sumn vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmup_p pavgp rstb sumn vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xmun_n pavgn rst sump vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmup_n pavgn rstb sump vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1

* IDLE
* With int_en low the outputs rest on vcm, so a new window starts near the right common mode.
xmid_p pavgp enb vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmid_n pavgn enb vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* COMMON-MODE NODE
xcvcm1 vcm vss cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcvcm2 vcm vss cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcvcm3 vcm vss cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcvcm4 vcm vss cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcvcm5 vcm vss cap_cmim w=8.1e-6 l=8.1e-6 m=1

* WIRE LOAD ESTIMATES
cw_busp busp vss 10f
cw_busn busn vss 10f
cw_sump sump vss 10f
cw_sumn sumn vss 10f
cw_capp capp vss 5f
cw_capn capn vss 5f
cw_vcm vcm vss 10f
cw_tiap tiap vss 5f
cw_tian tian vss 5f
cw_pavgp pavgp vss 5f
cw_pavgn pavgn vss 5f
.ends integ
