v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vcm}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=busp}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=busn}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=trk}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=trkb}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=xfr}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=xfrb}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=topp}
C {iopin.sym} -400 -120 0 0 {name=p13 lab=botp}
C {iopin.sym} -400 -80 0 0 {name=p14 lab=topn}
C {iopin.sym} -400 -40 0 0 {name=p15 lab=botn}
T {Cs of both sides, one unit each, are in the integ_caps array} -360 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=MBP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l5 lab=botp}
C {lab_pin.sym} 620 0 0 0 {name=l6 lab=trk}
C {lab_pin.sym} 660 30 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} 660 0 0 0 {name=l8 lab=vss}
T {bottom-plate switch, driven straight from the phase so it opens first and takes the sample} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MBN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l9 lab=botn}
C {lab_pin.sym} 940 0 0 0 {name=l10 lab=trk}
C {lab_pin.sym} 980 30 0 0 {name=l11 lab=vcm}
C {lab_pin.sym} 980 0 0 0 {name=l12 lab=vss}
T {bottom-plate switch; both sides share vcm, so its kick is common mode} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=MTNP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l13 lab=topp}
C {lab_pin.sym} 1260 0 0 0 {name=l14 lab=trkd}
C {lab_pin.sym} 1300 30 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 1300 0 0 0 {name=l16 lab=vss}
T {top-plate switch, about 10 kOhm with Cs is 1 ns} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MTPP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=inp}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=trkbd}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=topp}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {top-plate switch, PMOS half for the 1.7 V end} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=MTNN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l21 lab=topn}
C {lab_pin.sym} 1900 0 0 0 {name=l22 lab=trkd}
C {lab_pin.sym} 1940 30 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 1940 0 0 0 {name=l24 lab=vss}
T {top-plate switch} 1960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 0 0 0 {name=MTPN l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l25 lab=inn}
C {lab_pin.sym} 2220 0 0 0 {name=l26 lab=trkbd}
C {lab_pin.sym} 2260 30 0 0 {name=l27 lab=topn}
C {lab_pin.sym} 2260 0 0 0 {name=l28 lab=vdd}
T {top-plate switch} 2280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MDN1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l29 lab=trkx}
C {lab_pin.sym} -20 260 0 0 {name=l30 lab=trk}
C {lab_pin.sym} 20 290 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l32 lab=vss}
T {two small inverters open the top plates 1 to 2 ns after the bottom plates} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 260 0 0 {name=MDP1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 300 260 0 0 {name=l34 lab=trk}
C {lab_pin.sym} 340 290 0 0 {name=l35 lab=trkx}
C {lab_pin.sym} 340 260 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 260 0 0 {name=MDN2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l37 lab=trkd}
C {lab_pin.sym} 620 260 0 0 {name=l38 lab=trkx}
C {lab_pin.sym} 660 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 660 260 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 260 0 0 {name=MDP2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 940 260 0 0 {name=l42 lab=trkx}
C {lab_pin.sym} 980 290 0 0 {name=l43 lab=trkd}
C {lab_pin.sym} 980 260 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 260 0 0 {name=MDN3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l45 lab=trkbx}
C {lab_pin.sym} 1260 260 0 0 {name=l46 lab=trkb}
C {lab_pin.sym} 1300 290 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1300 260 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 260 0 0 {name=MDP3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1580 260 0 0 {name=l50 lab=trkb}
C {lab_pin.sym} 1620 290 0 0 {name=l51 lab=trkbx}
C {lab_pin.sym} 1620 260 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 260 0 0 {name=MDN4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 230 0 0 {name=l53 lab=trkbd}
C {lab_pin.sym} 1900 260 0 0 {name=l54 lab=trkbx}
C {lab_pin.sym} 1940 290 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1940 260 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 260 0 0 {name=MDP4 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 230 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2220 260 0 0 {name=l58 lab=trkbx}
C {lab_pin.sym} 2260 290 0 0 {name=l59 lab=trkbd}
C {lab_pin.sym} 2260 260 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MXP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l61 lab=botp}
C {lab_pin.sym} -20 520 0 0 {name=l62 lab=xfr}
C {lab_pin.sym} 20 550 0 0 {name=l63 lab=busp}
C {lab_pin.sym} 20 520 0 0 {name=l64 lab=vss}
T {transfer switch to the bus, which sits near 1.2 V} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 520 0 0 {name=MXN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l65 lab=botn}
C {lab_pin.sym} 300 520 0 0 {name=l66 lab=xfr}
C {lab_pin.sym} 340 550 0 0 {name=l67 lab=busn}
C {lab_pin.sym} 340 520 0 0 {name=l68 lab=vss}
T {transfer switch} 360 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 520 0 0 {name=MSN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l69 lab=topp}
C {lab_pin.sym} 620 520 0 0 {name=l70 lab=xfr}
C {lab_pin.sym} 660 550 0 0 {name=l71 lab=topn}
C {lab_pin.sym} 660 520 0 0 {name=l72 lab=vss}
T {joins the top plates, so only the differential charge moves and the TIA common mode stays out} 680 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 520 0 0 {name=MSP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l73 lab=topn}
C {lab_pin.sym} 940 520 0 0 {name=l74 lab=xfrb}
C {lab_pin.sym} 980 550 0 0 {name=l75 lab=topp}
C {lab_pin.sym} 980 520 0 0 {name=l76 lab=vdd}
T {top-plate join, PMOS half} 1000 560 0 0 0.2 0.2 {}
C {capa.sym} 1280 520 0 0 {name=CW1 value=3f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 490 0 0 {name=l77 lab=topp}
C {lab_pin.sym} 1280 550 0 0 {name=l78 lab=vss}
T {wire load estimate} 1320 560 0 0 0.2 0.2 {}
C {capa.sym} 1600 520 0 0 {name=CW2 value=3f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 490 0 0 {name=l79 lab=topn}
C {lab_pin.sym} 1600 550 0 0 {name=l80 lab=vss}
T {wire load estimate} 1640 560 0 0 0.2 0.2 {}
C {capa.sym} 1920 520 0 0 {name=CW3 value=3f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1920 490 0 0 {name=l81 lab=botp}
C {lab_pin.sym} 1920 550 0 0 {name=l82 lab=vss}
T {wire load estimate} 1960 560 0 0 0.2 0.2 {}
C {capa.sym} 2240 520 0 0 {name=CW4 value=3f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2240 490 0 0 {name=l83 lab=botn}
C {lab_pin.sym} 2240 550 0 0 {name=l84 lab=vss}
T {wire load estimate} 2280 560 0 0 0.2 0.2 {}
C {capa.sym} 0 780 0 0 {name=CW5 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 750 0 0 {name=l85 lab=trkd}
C {lab_pin.sym} 0 810 0 0 {name=l86 lab=vss}
T {wire load estimate} 40 820 0 0 0.2 0.2 {}
C {capa.sym} 320 780 0 0 {name=CW6 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 750 0 0 {name=l87 lab=trkbd}
C {lab_pin.sym} 320 810 0 0 {name=l88 lab=vss}
T {wire load estimate} 360 820 0 0 0.2 0.2 {}
