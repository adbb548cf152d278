transconductance and linearity of the x instance over +/-50 mV

* SUPPLIES AND INPUTS
vdd vdd 0 {vdd}
vdg vdig 0 {vdig}
vref vrs 0 1.2
rref vrs vref 1k
vxp sp 0 1.65
exn sn 0 vol='2*1.65 - v(sp)'
rxp sp xp 1k
rxn sn xn 1k

* BIAS AT CODE 16
xbias vdd 0 vdig vref 0 0 0 0 vdig ia ib ibx iby itia icore bias
xla ia ia 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xlb ib ib 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xly iby iby 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xlt itia itia 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xlc icore icore 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1

* X TRANSCONDUCTOR INTO CORE INPUT DIODES
xgmx vdd 0 xp xn ibx gxp gxn gm
vmp gxp dp 0
vmn gxn dn 0
xdxp dp dp 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
xdxn dn dn 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1

.option method=gear reltol=1e-4
.control
set num_threads=1
dc vxp 1.625 1.675 0.005
let vx = v(sp) - v(sn)
let idiff = i(vmp) - i(vmn)
let n = length(vx)

* Straight-line fit of I(gxp) - I(gxn), whose full scale is 2 Igx = 1.6 uA
let sx = mean(vx)
let sy = mean(idiff)
let slope = mean((vx - sx)*(idiff - sy))/mean((vx - sx)*(vx - sx))
let residual = idiff - sy - slope*(vx - sx)
let gx_nonlin_pct = 100*vecmax(abs(residual))/1.6e-6
let gx_err_pct = 100*((idiff[n-1] - idiff[0])/(2*(vx[n-1] - vx[0]))*62.5e3 - 1)
print gx_err_pct gx_nonlin_pct
.endc
.end
