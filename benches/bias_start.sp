bias start-up from a 10 us supply ramp

* SUPPLIES AND REFERENCE RAMPED TOGETHER
vdd vdd 0 pwl(0 0 10u {vdd})
vdg vdig 0 pwl(0 0 10u {vdig})
vref vrs 0 pwl(0 0 10u 1.2)
rref vrs vref 1k

* BIAS AT CODE 16 INTO RECEIVING DIODES
xbias vdd 0 vdig vref 0 0 0 0 vdig ia ib ibx iby itia icore bias
xla ia ia 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xlb ib ib 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xlx ibx ibx 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xly iby iby 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xlt itia itia 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xlc icore icore 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1

.option method=gear reltol=1e-4
.control
set num_threads=1
save xbias.vr
tran 20n 100u uic

* Iref is read as V(vr)/Rb, so the error is taken on vr
let vr = v(xbias.vr)
let final = vr[length(vr) - 1]
let error = abs(vr/final - 1)
meas tran settle_s when error=0.01 cross=last
let settle_us = settle_s*1e6
print settle_us
.endc
.end
