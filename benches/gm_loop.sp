local loops of both transconductor instances with their loads
* Each figure is printed for one side, for both sides in differential mode and in common
* mode, so the worst of the three is the one held to the row.
*@loop pm_x_deg xgmx single yp:xp/yp/vdd/vdd.2 ugb=ugb_x_mhz
*@loop pm_x_deg xgmx dm yp:xp/yp/vdd/vdd.2 yn:xn/yn/vdd/vdd.2
*@loop pm_x_deg xgmx cm yp:xp/yp/vdd/vdd.2 yn:xn/yn/vdd/vdd.2
*@loop pm_y_deg xgmy single yp:xp/yp/vdd/vdd.2 ugb=ugb_y_mhz
*@loop pm_y_deg xgmy dm yp:xp/yp/vdd/vdd.2 yn:xn/yn/vdd/vdd.2
*@loop pm_y_deg xgmy cm yp:xp/yp/vdd/vdd.2 yn:xn/yn/vdd/vdd.2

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
xlt itia itia 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1

* TRANSCONDUCTORS INTO THE CORE
xgmx vdd 0 xp xn ibx gxp gxn gm
xgmy vdd 0 yp yn iby gyp gyn gm
xcore vdd 0 gxp gxn gyp gyn ia ib icore iop ion tl_core
vop iop 0 1.2
von ion 0 1.2
.end
