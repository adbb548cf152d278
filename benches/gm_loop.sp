gm_x and gm_y local loops with their loads
*@loop pm_x_deg xgmx single yp:XM2P.2 ugb=ugb_x_mhz
*@loop pm_y_deg xgmy single yp:XM2P.2 ugb=ugb_y_mhz
*@loop pm_x_cm_deg xgmx cm yp:XM2P.2 yn:XM2N.2

* SUPPLIES AND INPUTS
vdd vdd 0 {vdd}
vdg vdig 0 {vdig}
vref vrs 0 1.2
rref vrs vref 1k
vcm cm 0 1.65
rxp cm xp 1k
rxn cm xn 1k
ryp cm yp 1k
ryn cm yn 1k

* BIAS AT CODE 16
xbias vdd 0 vdig vref 0 0 0 0 vdig ia ib ibx iby itia icore bias
xla ia ia 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xlb ib ib 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xlt itia itia 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xlc icore icore 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1

* TRANSCONDUCTORS INTO CORE INPUT DIODES
xgmx vdd 0 xp xn ibx gxp gxn gm_x
xgmy vdd 0 yp yn iby gyp gyn gm_y
xdxp gxp gxp 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
xdxn gxn gxn 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
xdyp gyp gyp 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
xdyn gyn gyn 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
.end
