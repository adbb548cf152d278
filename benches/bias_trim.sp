bias trim of ibias_a over the 32 codes
.param code=16

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vdg vdig 0 {vdig}
vref vrs 0 1.2
rref vrs vref 1k

* TRIM BITS AT VDIG LEVEL THROUGH 1K
vb0 s0 0 {vdig*(floor(code/1) - 2*floor(code/2))}
vb1 s1 0 {vdig*(floor(code/2) - 2*floor(code/4))}
vb2 s2 0 {vdig*(floor(code/4) - 2*floor(code/8))}
vb3 s3 0 {vdig*(floor(code/8) - 2*floor(code/16))}
vb4 s4 0 {vdig*(floor(code/16) - 2*floor(code/32))}
rb0 s0 t0 1k
rb1 s1 t1 1k
rb2 s2 t2 1k
rb3 s3 t3 1k
rb4 s4 t4 1k

* BIAS INTO RECEIVING DIODES
xbias vdd 0 vdig vref t0 t1 t2 t3 t4 ia ib ibx iby itia icore bias
vma ia da 0
xla da da 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xlb ib ib 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xlx ibx ibx 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xly iby iby 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xlt itia itia 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xlc icore icore 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1

.option method=gear reltol=1e-4
.control
set num_threads=1
let ibias = vector(32)
let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  let ibias[k] = i(vma)
  let k = k + 1
end

* Steps against the mean step from code 0 to 31
let lsb = (ibias[31] - ibias[0])/31
let steps = ibias[1,31] - ibias[0,30]
let dnl_lsb = vecmax(abs(steps/lsb - 1))
let ibias_code0_ua = ibias[0]*1e6
let ibias_code16_ua = ibias[16]*1e6
let ibias_code31_ua = ibias[31]*1e6
print ibias_code0_ua ibias_code16_ua ibias_code31_ua dnl_lsb
.endc
.end
