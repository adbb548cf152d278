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
C {iopin.sym} -400 -280 0 0 {name=p9 lab=hold}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=p1}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=p1b}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=p2}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=p2b}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNA w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=c}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {overpowers MPA with 0.3 V overdrive at vdig 1.08 V} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MNB w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=b}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=vdig}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=c}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {gate at vdig, source on c, so no vdig inverter} 300 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MPA w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=b}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=a}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {weak latch load} 560 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MPB w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=b}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {weak latch load} 820 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MNIA w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=ia}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=a}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MPIA w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=a}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=ia}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNIB w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=ib}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=b}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 200 0 0 {name=MPIB w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=b}
C {lab_pin.sym} 280 230 0 0 {name=l31 lab=ib}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=MNN1x w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l33 lab=p1}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=ia}
C {lab_pin.sym} 540 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=MNN1d w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l37 lab=p1}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=d2}
C {lab_pin.sym} 800 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=MPN1x w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l41 lab=t1}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=ia}
C {lab_pin.sym} 1060 230 0 0 {name=l43 lab=s1}
C {lab_pin.sym} 1060 200 0 0 {name=l44 lab=vdd}
T {series triple with the hold device, three times the inverter width} 1080 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 200 0 0 {name=MPN1d w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l45 lab=s1}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=d2}
C {lab_pin.sym} 1320 230 0 0 {name=l47 lab=p1}
C {lab_pin.sym} 1320 200 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNB1 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=p1b}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=p1}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 400 0 0 {name=MPB1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 240 400 0 0 {name=l54 lab=p1}
C {lab_pin.sym} 280 430 0 0 {name=l55 lab=p1b}
C {lab_pin.sym} 280 400 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 400 0 0 {name=MNN2x w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l57 lab=p2}
C {lab_pin.sym} 500 400 0 0 {name=l58 lab=ib}
C {lab_pin.sym} 540 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 400 0 0 {name=MNN2d w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l61 lab=p2}
C {lab_pin.sym} 760 400 0 0 {name=l62 lab=d1}
C {lab_pin.sym} 800 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 400 0 0 {name=MPN2x w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l65 lab=t2}
C {lab_pin.sym} 1020 400 0 0 {name=l66 lab=ib}
C {lab_pin.sym} 1060 430 0 0 {name=l67 lab=s2}
C {lab_pin.sym} 1060 400 0 0 {name=l68 lab=vdd}
T {series triple with the hold device, three times the inverter width} 1080 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 400 0 0 {name=MPN2d w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l69 lab=s2}
C {lab_pin.sym} 1280 400 0 0 {name=l70 lab=d1}
C {lab_pin.sym} 1320 430 0 0 {name=l71 lab=p2}
C {lab_pin.sym} 1320 400 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNB2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=p2b}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=p2}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 600 0 0 {name=MPB2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 240 600 0 0 {name=l78 lab=p2}
C {lab_pin.sym} 280 630 0 0 {name=l79 lab=p2b}
C {lab_pin.sym} 280 600 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/rppd.sym} 520 600 0 0 {name=R1a w=0.5e-6 l=175e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 570 0 0 {name=l81 lab=p1}
C {lab_pin.sym} 520 630 0 0 {name=l82 lab=r1m}
T {180k and 200 fF set the 32 to 45 ns gap} 560 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 600 0 0 {name=R1b w=0.5e-6 l=175e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 570 0 0 {name=l83 lab=r1m}
C {lab_pin.sym} 780 630 0 0 {name=l84 lab=r1}
C {sg13g2_pr/cap_cmim.sym} 1040 600 0 0 {name=C1 w=11.55e-6 l=11.55e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1040 570 0 0 {name=l85 lab=r1}
C {lab_pin.sym} 1040 630 0 0 {name=l86 lab=vss}
T {200 fF} 1080 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 600 0 0 {name=MND1 w=0.3u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l87 lab=q1}
C {lab_pin.sym} 1280 600 0 0 {name=l88 lab=r1}
C {lab_pin.sym} 1320 630 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l90 lab=vss}
T {long L limits crowbar on the slow RC edge} 1340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPD1 w=0.6u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l92 lab=r1}
C {lab_pin.sym} 20 830 0 0 {name=l93 lab=q1}
C {lab_pin.sym} 20 800 0 0 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 800 0 0 {name=MNE1 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l95 lab=d1}
C {lab_pin.sym} 240 800 0 0 {name=l96 lab=q1}
C {lab_pin.sym} 280 830 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 800 0 0 {name=MPE1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 500 800 0 0 {name=l100 lab=q1}
C {lab_pin.sym} 540 830 0 0 {name=l101 lab=d1}
C {lab_pin.sym} 540 800 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/rppd.sym} 780 800 0 0 {name=R2a w=0.5e-6 l=175e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 770 0 0 {name=l103 lab=p2}
C {lab_pin.sym} 780 830 0 0 {name=l104 lab=r2m}
T {180k and 200 fF set the 32 to 45 ns gap} 820 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 800 0 0 {name=R2b w=0.5e-6 l=175e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 770 0 0 {name=l105 lab=r2m}
C {lab_pin.sym} 1040 830 0 0 {name=l106 lab=r2}
C {sg13g2_pr/cap_cmim.sym} 1300 800 0 0 {name=C2 w=11.55e-6 l=11.55e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l107 lab=r2}
C {lab_pin.sym} 1300 830 0 0 {name=l108 lab=vss}
T {200 fF} 1340 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MND2 w=0.3u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l109 lab=q2}
C {lab_pin.sym} -20 1000 0 0 {name=l110 lab=r2}
C {lab_pin.sym} 20 1030 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l112 lab=vss}
T {long L limits crowbar on the slow RC edge} 40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1000 0 0 {name=MPD2 w=0.6u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 240 1000 0 0 {name=l114 lab=r2}
C {lab_pin.sym} 280 1030 0 0 {name=l115 lab=q2}
C {lab_pin.sym} 280 1000 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1000 0 0 {name=MNE2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l117 lab=d2}
C {lab_pin.sym} 500 1000 0 0 {name=l118 lab=q2}
C {lab_pin.sym} 540 1030 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 540 1000 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1000 0 0 {name=MPE2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 760 1000 0 0 {name=l122 lab=q2}
C {lab_pin.sym} 800 1030 0 0 {name=l123 lab=d2}
C {lab_pin.sym} 800 1000 0 0 {name=l124 lab=vdd}
C {capa.sym} 1040 1000 0 0 {name=Cwa value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 970 0 0 {name=l125 lab=a}
C {lab_pin.sym} 1040 1030 0 0 {name=l126 lab=vss}
T {wire load estimate} 1080 950 0 0 0.2 0.2 {}
C {capa.sym} 1300 1000 0 0 {name=Cwb value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 970 0 0 {name=l127 lab=b}
C {lab_pin.sym} 1300 1030 0 0 {name=l128 lab=vss}
T {wire load estimate} 1340 950 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=Cwia value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1170 0 0 {name=l129 lab=ia}
C {lab_pin.sym} 0 1230 0 0 {name=l130 lab=vss}
T {wire load estimate} 40 1150 0 0 0.2 0.2 {}
C {capa.sym} 260 1200 0 0 {name=Cwib value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 1170 0 0 {name=l131 lab=ib}
C {lab_pin.sym} 260 1230 0 0 {name=l132 lab=vss}
T {wire load estimate} 300 1150 0 0 0.2 0.2 {}
C {capa.sym} 520 1200 0 0 {name=Cws1 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 1170 0 0 {name=l133 lab=s1}
C {lab_pin.sym} 520 1230 0 0 {name=l134 lab=vss}
T {wire load estimate} 560 1150 0 0 0.2 0.2 {}
C {capa.sym} 780 1200 0 0 {name=Cws2 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 1170 0 0 {name=l135 lab=s2}
C {lab_pin.sym} 780 1230 0 0 {name=l136 lab=vss}
T {wire load estimate} 820 1150 0 0 0.2 0.2 {}
C {capa.sym} 1040 1200 0 0 {name=Cwq1 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 1170 0 0 {name=l137 lab=q1}
C {lab_pin.sym} 1040 1230 0 0 {name=l138 lab=vss}
T {wire load estimate} 1080 1150 0 0 0.2 0.2 {}
C {capa.sym} 1300 1200 0 0 {name=Cwq2 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 1170 0 0 {name=l139 lab=q2}
C {lab_pin.sym} 1300 1230 0 0 {name=l140 lab=vss}
T {wire load estimate} 1340 1150 0 0 0.2 0.2 {}
C {capa.sym} 0 1400 0 0 {name=Cwd1 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1370 0 0 {name=l141 lab=d1}
C {lab_pin.sym} 0 1430 0 0 {name=l142 lab=vss}
T {wire load estimate} 40 1350 0 0 0.2 0.2 {}
C {capa.sym} 260 1400 0 0 {name=Cwd2 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 1370 0 0 {name=l143 lab=d2}
C {lab_pin.sym} 260 1430 0 0 {name=l144 lab=vss}
T {wire load estimate} 300 1350 0 0 0.2 0.2 {}
C {capa.sym} 520 1400 0 0 {name=Cwp1 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 1370 0 0 {name=l145 lab=p1}
C {lab_pin.sym} 520 1430 0 0 {name=l146 lab=vss}
T {wire load estimate} 560 1350 0 0 0.2 0.2 {}
C {capa.sym} 780 1400 0 0 {name=Cwp2 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 1370 0 0 {name=l147 lab=p2}
C {lab_pin.sym} 780 1430 0 0 {name=l148 lab=vss}
T {wire load estimate} 820 1350 0 0 0.2 0.2 {}
C {capa.sym} 1040 1400 0 0 {name=Cwp1b value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 1370 0 0 {name=l149 lab=p1b}
C {lab_pin.sym} 1040 1430 0 0 {name=l150 lab=vss}
T {wire load estimate} 1080 1350 0 0 0.2 0.2 {}
C {capa.sym} 1300 1400 0 0 {name=Cwp2b value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 1370 0 0 {name=l151 lab=p2b}
C {lab_pin.sym} 1300 1430 0 0 {name=l152 lab=vss}
T {wire load estimate} 1340 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MNHA w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l153 lab=ha}
C {lab_pin.sym} -20 1600 0 0 {name=l154 lab=hold}
C {lab_pin.sym} 20 1630 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l156 lab=vss}
T {hold level shifter, sized as MNA so both paths have the same delay} 40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1600 0 0 {name=MNHB w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 0 {name=l157 lab=hb}
C {lab_pin.sym} 240 1600 0 0 {name=l158 lab=vdig}
C {lab_pin.sym} 280 1630 0 0 {name=l159 lab=hold}
C {lab_pin.sym} 280 1600 0 0 {name=l160 lab=vss}
T {as MNB} 300 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1600 0 0 {name=MPHA w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 500 1600 0 0 {name=l162 lab=hb}
C {lab_pin.sym} 540 1630 0 0 {name=l163 lab=ha}
C {lab_pin.sym} 540 1600 0 0 {name=l164 lab=vdd}
T {weak latch load} 560 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1600 0 0 {name=MPHB w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 760 1600 0 0 {name=l166 lab=ha}
C {lab_pin.sym} 800 1630 0 0 {name=l167 lab=hb}
C {lab_pin.sym} 800 1600 0 0 {name=l168 lab=vdd}
T {weak latch load} 820 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1600 0 0 {name=MNIH w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 0 {name=l169 lab=ih}
C {lab_pin.sym} 1020 1600 0 0 {name=l170 lab=ha}
C {lab_pin.sym} 1060 1630 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1060 1600 0 0 {name=l172 lab=vss}
T {twice the inverter width, drives both gates} 1080 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1600 0 0 {name=MPIH w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 1280 1600 0 0 {name=l174 lab=ha}
C {lab_pin.sym} 1320 1630 0 0 {name=l175 lab=ih}
C {lab_pin.sym} 1320 1600 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MNN1h w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l177 lab=p1}
C {lab_pin.sym} -20 1800 0 0 {name=l178 lab=ih}
C {lab_pin.sym} 20 1830 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l180 lab=vss}
T {hold pulls p1 off} 40 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1800 0 0 {name=MPN1h w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1770 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 240 1800 0 0 {name=l182 lab=ih}
C {lab_pin.sym} 280 1830 0 0 {name=l183 lab=t1}
C {lab_pin.sym} 280 1800 0 0 {name=l184 lab=vdd}
T {series triple, three times the inverter width} 300 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1800 0 0 {name=MNN2h w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l185 lab=p2}
C {lab_pin.sym} 500 1800 0 0 {name=l186 lab=ih}
C {lab_pin.sym} 540 1830 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 540 1800 0 0 {name=l188 lab=vss}
T {hold pulls p2 off} 560 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1800 0 0 {name=MPN2h w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 760 1800 0 0 {name=l190 lab=ih}
C {lab_pin.sym} 800 1830 0 0 {name=l191 lab=t2}
C {lab_pin.sym} 800 1800 0 0 {name=l192 lab=vdd}
T {series triple, three times the inverter width} 820 1750 0 0 0.2 0.2 {}
C {capa.sym} 1040 1800 0 0 {name=Cwha value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 1770 0 0 {name=l193 lab=ha}
C {lab_pin.sym} 1040 1830 0 0 {name=l194 lab=vss}
T {wire load estimate} 1080 1750 0 0 0.2 0.2 {}
C {capa.sym} 1300 1800 0 0 {name=Cwhb value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 1770 0 0 {name=l195 lab=hb}
C {lab_pin.sym} 1300 1830 0 0 {name=l196 lab=vss}
T {wire load estimate} 1340 1750 0 0 0.2 0.2 {}
C {capa.sym} 0 2000 0 0 {name=Cwih value=4f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1970 0 0 {name=l197 lab=ih}
C {lab_pin.sym} 0 2030 0 0 {name=l198 lab=vss}
T {wire load estimate, routed to both gates} 40 1950 0 0 0.2 0.2 {}
C {capa.sym} 260 2000 0 0 {name=Cwt1 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 1970 0 0 {name=l199 lab=t1}
C {lab_pin.sym} 260 2030 0 0 {name=l200 lab=vss}
T {wire load estimate} 300 1950 0 0 0.2 0.2 {}
C {capa.sym} 520 2000 0 0 {name=Cwt2 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 1970 0 0 {name=l201 lab=t2}
C {lab_pin.sym} 520 2030 0 0 {name=l202 lab=vss}
T {wire load estimate} 560 1950 0 0 0.2 0.2 {}
