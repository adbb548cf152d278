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
C {iopin.sym} -400 -440 0 0 {name=p5 lab=p1}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=p1b}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=p2}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=p2b}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=MN1c l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=p1}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=b}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MN1d l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=p1}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=d2}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP1c l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=m1}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=b}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=p1}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {series pair, twice the inverter width} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 200 0 0 {name=MP1d l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 300 200 0 0 {name=l30 lab=d2}
C {lab_pin.sym} 340 230 0 0 {name=l31 lab=m1}
C {lab_pin.sym} 340 200 0 0 {name=l32 lab=vdd}
T {series pair} 360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 200 0 0 {name=MN2c l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l33 lab=p2}
C {lab_pin.sym} 620 200 0 0 {name=l34 lab=a}
C {lab_pin.sym} 660 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 660 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=MN2d l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l37 lab=p2}
C {lab_pin.sym} 940 200 0 0 {name=l38 lab=d1}
C {lab_pin.sym} 980 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 200 0 0 {name=MP2c l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l41 lab=m2}
C {lab_pin.sym} 1260 200 0 0 {name=l42 lab=a}
C {lab_pin.sym} 1300 230 0 0 {name=l43 lab=p2}
C {lab_pin.sym} 1300 200 0 0 {name=l44 lab=vdd}
T {series pair, twice the inverter width} 1320 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=MP2d l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l46 lab=d1}
C {lab_pin.sym} 1620 230 0 0 {name=l47 lab=m2}
C {lab_pin.sym} 1620 200 0 0 {name=l48 lab=vdd}
T {series pair} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNB1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=p1b}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=p1}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
T {drives the PMOS switch gates} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 400 0 0 {name=MPB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 300 400 0 0 {name=l54 lab=p1}
C {lab_pin.sym} 340 430 0 0 {name=l55 lab=p1b}
C {lab_pin.sym} 340 400 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 400 0 0 {name=MND1 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 0 {name=l57 lab=d1}
C {lab_pin.sym} 620 400 0 0 {name=l58 lab=p1b}
C {lab_pin.sym} 660 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 660 400 0 0 {name=l60 lab=vss}
T {long L sets the break, about 1 ns; the other phase waits until this phase's PMOS gate has risen too} 680 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 400 0 0 {name=MPD1 l=4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 940 400 0 0 {name=l62 lab=p1b}
C {lab_pin.sym} 980 430 0 0 {name=l63 lab=d1}
C {lab_pin.sym} 980 400 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 400 0 0 {name=MNB2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l65 lab=p2b}
C {lab_pin.sym} 1260 400 0 0 {name=l66 lab=p2}
C {lab_pin.sym} 1300 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1300 400 0 0 {name=l68 lab=vss}
T {drives the PMOS switch gates} 1320 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=MPB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l70 lab=p2}
C {lab_pin.sym} 1620 430 0 0 {name=l71 lab=p2b}
C {lab_pin.sym} 1620 400 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MND2 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=d2}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=p2b}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vss}
T {long L sets the break, about 1 ns; the other phase waits until this phase's PMOS gate has risen too} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 600 0 0 {name=MPD2 l=4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 300 600 0 0 {name=l78 lab=p2b}
C {lab_pin.sym} 340 630 0 0 {name=l79 lab=d2}
C {lab_pin.sym} 340 600 0 0 {name=l80 lab=vdd}
C {capa.sym} 0 800 0 0 {name=Cwa value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 770 0 0 {name=l81 lab=a}
C {lab_pin.sym} 0 830 0 0 {name=l82 lab=vss}
T {wire load estimate} 40 840 0 0 0.2 0.2 {}
C {capa.sym} 320 800 0 0 {name=Cwb value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 770 0 0 {name=l83 lab=b}
C {lab_pin.sym} 320 830 0 0 {name=l84 lab=vss}
T {wire load estimate} 360 840 0 0 0.2 0.2 {}
C {capa.sym} 640 800 0 0 {name=Cwm1 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 770 0 0 {name=l85 lab=m1}
C {lab_pin.sym} 640 830 0 0 {name=l86 lab=vss}
T {wire load estimate} 680 840 0 0 0.2 0.2 {}
C {capa.sym} 960 800 0 0 {name=Cwm2 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 770 0 0 {name=l87 lab=m2}
C {lab_pin.sym} 960 830 0 0 {name=l88 lab=vss}
T {wire load estimate} 1000 840 0 0 0.2 0.2 {}
C {capa.sym} 1280 800 0 0 {name=Cwp1 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 770 0 0 {name=l89 lab=p1}
C {lab_pin.sym} 1280 830 0 0 {name=l90 lab=vss}
T {wire load estimate} 1320 840 0 0 0.2 0.2 {}
C {capa.sym} 1600 800 0 0 {name=Cwp1b value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 770 0 0 {name=l91 lab=p1b}
C {lab_pin.sym} 1600 830 0 0 {name=l92 lab=vss}
T {wire load estimate} 1640 840 0 0 0.2 0.2 {}
C {capa.sym} 0 1000 0 0 {name=Cwp2 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 970 0 0 {name=l93 lab=p2}
C {lab_pin.sym} 0 1030 0 0 {name=l94 lab=vss}
T {wire load estimate} 40 1040 0 0 0.2 0.2 {}
C {capa.sym} 320 1000 0 0 {name=Cwp2b value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 970 0 0 {name=l95 lab=p2b}
C {lab_pin.sym} 320 1030 0 0 {name=l96 lab=vss}
T {wire load estimate} 360 1040 0 0 0.2 0.2 {}
C {capa.sym} 640 1000 0 0 {name=Cwd1 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 970 0 0 {name=l97 lab=d1}
C {lab_pin.sym} 640 1030 0 0 {name=l98 lab=vss}
T {wire load estimate} 680 1040 0 0 0.2 0.2 {}
C {capa.sym} 960 1000 0 0 {name=Cwd2 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 970 0 0 {name=l99 lab=d2}
C {lab_pin.sym} 960 1030 0 0 {name=l100 lab=vss}
T {wire load estimate} 1000 1040 0 0 0.2 0.2 {}
