v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=vdig}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=c}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=q}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=qb}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNA l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=c}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {overpowers MPA with 0.3 V overdrive at vdig 1.08 V} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MNB l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=b}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=vdig}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=c}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {gate at vdig, source on c, so no vdig inverter} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=MPA l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=b}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=a}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {weak latch load} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MPB l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=b}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {weak latch load} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=MNQ l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=q}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=a}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {restores the latch's slow rising edge} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPQ l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=a}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=q}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNQB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=qb}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=b}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 200 0 0 {name=MPQB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 300 200 0 0 {name=l30 lab=b}
C {lab_pin.sym} 340 230 0 0 {name=l31 lab=qb}
C {lab_pin.sym} 340 200 0 0 {name=l32 lab=vdd}
C {capa.sym} 0 400 0 0 {name=Cwa value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 370 0 0 {name=l33 lab=a}
C {lab_pin.sym} 0 430 0 0 {name=l34 lab=vss}
T {wire load estimate} 40 440 0 0 0.2 0.2 {}
C {capa.sym} 320 400 0 0 {name=Cwb value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 370 0 0 {name=l35 lab=b}
C {lab_pin.sym} 320 430 0 0 {name=l36 lab=vss}
T {wire load estimate} 360 440 0 0 0.2 0.2 {}
C {capa.sym} 640 400 0 0 {name=Cwq value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 370 0 0 {name=l37 lab=q}
C {lab_pin.sym} 640 430 0 0 {name=l38 lab=vss}
T {wire load estimate} 680 440 0 0 0.2 0.2 {}
C {capa.sym} 960 400 0 0 {name=Cwqb value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 370 0 0 {name=l39 lab=qb}
C {lab_pin.sym} 960 430 0 0 {name=l40 lab=vss}
T {wire load estimate} 1000 440 0 0 0.2 0.2 {}
