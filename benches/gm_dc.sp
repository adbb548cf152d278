transconductance of the transconductor alone against its own Rx, over +/-50 mV

* SUPPLIES, BIAS AND INPUTS
vdd vdd 0 {vdd}
iib vdd ib 1.2u
vxp sp 0 1.65
exn sn 0 vol='2*1.65 - v(sp)'
rxp sp ip 1k
rxn sn in 1k

* TRANSCONDUCTOR INTO DIODES SIZED AS THE CORE'S INPUTS
xgm vdd 0 ip in ib gxp gxn gm
vmp gxp dp 0
vmn gxn dn 0
xdxp dp dp 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
xdxn dn dn 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1

* RX REPLICA
* Five unit segments held at the voltages of Rx's ends, so its current is the Rx current at
* this corner without a probe inside the cell's resistor string.
exa ra 0 vol='v(xgm.xp)'
exb rb 0 vol='v(xgm.xn)'
vrep ra r0 0
xr1 r0 r1 0 rppd w=0.5e-6 l=24.34e-6 b=0 m=1
xr2 r1 r2 0 rppd w=0.5e-6 l=24.34e-6 b=0 m=1
xr3 r2 r3 0 rppd w=0.5e-6 l=24.34e-6 b=0 m=1
xr4 r3 r4 0 rppd w=0.5e-6 l=24.34e-6 b=0 m=1
xr5 r4 rb 0 rppd w=0.5e-6 l=24.34e-6 b=0 m=1

.option method=gear reltol=1e-4
.control
set num_threads=1
dc vxp 1.625 1.675 0.005
let vin = v(sp) - v(sn)
let idiff = i(vmp) - i(vmn)
let irx = i(vrep)
let n = length(vin)

* Gm Rx - 1 over the full-scale span, the output current being 2 Igx
let gm = (idiff[n-1] - idiff[0])/(vin[n-1] - vin[0])/2
let rx = ((v(xgm.xp)[n-1] - v(xgm.xn)[n-1]) - (v(xgm.xp)[0] - v(xgm.xn)[0]))/(irx[n-1] - irx[0])
let gm_rx_err_pct = 100*(gm*rx - 1)
let rx_kohm = rx/1e3
let sx = mean(vin)
let sy = mean(idiff)
let slope = mean((vin - sx)*(idiff - sy))/mean((vin - sx)*(vin - sx))
let residual = idiff - sy - slope*(vin - sx)
let gm_nonlin_pct = 100*vecmax(abs(residual))/1.6e-6
print gm_rx_err_pct rx_kohm gm_nonlin_pct
.endc
.end
