bias reference loop with its loads
*@loop pm_deg xbias single vr:na/vr/tail/vss.2 ugb=ugb_mhz

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vdg vdig 0 {vdig}
vref vrs 0 1.2
rref vrs vref 1k

* BIAS AT CODE 16 INTO RECEIVING DIODES
xbias vdd 0 vdig vref 0 0 0 0 vdig ia ib ibx iby itia icore bias
xla ia ia 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xlb ib ib 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xlx ibx ibx 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xly iby iby 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xlt itia itia 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xlc icore icore 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
.end
