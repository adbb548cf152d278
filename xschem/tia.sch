v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 -220 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 -160 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 -40 0 0 {name=p7 lab=vref}
C {iopin.sym} -400 20 0 0 {name=p8 lab=ib_tia}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pbias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=MT1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=MT2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MT3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=MT4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=ML1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=pushp}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=ML2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=pushp}
C {lab_pin.sym} 1940 30 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 1940 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 0 0 0 {name=ML3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=pushp}
C {lab_pin.sym} 2260 30 0 1 {name=l31 lab=outp}
C {lab_pin.sym} 2260 0 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 0 0 0 {name=ML4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2540 0 0 0 {name=l34 lab=pushn}
C {lab_pin.sym} 2580 30 0 1 {name=l35 lab=outn}
C {lab_pin.sym} 2580 0 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 0 0 0 {name=ML5 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 2860 0 0 0 {name=l38 lab=pushn}
C {lab_pin.sym} 2900 30 0 1 {name=l39 lab=outn}
C {lab_pin.sym} 2900 0 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 0 0 0 {name=ML6 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 3180 0 0 0 {name=l42 lab=pushn}
C {lab_pin.sym} 3220 30 0 1 {name=l43 lab=outn}
C {lab_pin.sym} 3220 0 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3520 0 0 0 {name=MS1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 -30 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 3500 0 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 3540 30 0 1 {name=l47 lab=sense_a}
C {lab_pin.sym} 3540 0 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 0 0 0 {name=MS2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3860 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 3820 0 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 3860 30 0 1 {name=l51 lab=sense_b}
C {lab_pin.sym} 3860 0 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4160 0 0 0 {name=MK1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 4140 0 0 0 {name=l54 lab=pbias}
C {lab_pin.sym} 4180 30 0 1 {name=l55 lab=firstp}
C {lab_pin.sym} 4180 0 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4480 0 0 0 {name=MK2 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 -30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 4460 0 0 0 {name=l58 lab=pbias}
C {lab_pin.sym} 4500 30 0 1 {name=l59 lab=firstn}
C {lab_pin.sym} 4500 0 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M1 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l61 lab=tail}
C {lab_pin.sym} -20 260 0 0 {name=l62 lab=inp}
C {lab_pin.sym} 20 290 0 1 {name=l63 lab=firstp}
C {lab_pin.sym} 20 260 0 1 {name=l64 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 260 0 0 {name=M2 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l65 lab=tail}
C {lab_pin.sym} 300 260 0 0 {name=l66 lab=inn}
C {lab_pin.sym} 340 290 0 1 {name=l67 lab=firstn}
C {lab_pin.sym} 340 260 0 1 {name=l68 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 260 0 0 {name=MA l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l69 lab=sense_a}
C {lab_pin.sym} 620 260 0 0 {name=l70 lab=outp}
C {lab_pin.sym} 660 290 0 1 {name=l71 lab=cmfb}
C {lab_pin.sym} 660 260 0 1 {name=l72 lab=sense_a}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 260 0 0 {name=MB l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l73 lab=sense_a}
C {lab_pin.sym} 940 260 0 0 {name=l74 lab=vref}
C {lab_pin.sym} 980 290 0 1 {name=l75 lab=cmref}
C {lab_pin.sym} 980 260 0 1 {name=l76 lab=sense_a}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 260 0 0 {name=MC l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l77 lab=sense_b}
C {lab_pin.sym} 1260 260 0 0 {name=l78 lab=outn}
C {lab_pin.sym} 1300 290 0 1 {name=l79 lab=cmfb}
C {lab_pin.sym} 1300 260 0 1 {name=l80 lab=sense_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 260 0 0 {name=MD l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l81 lab=sense_b}
C {lab_pin.sym} 1580 260 0 0 {name=l82 lab=vref}
C {lab_pin.sym} 1620 290 0 1 {name=l83 lab=cmref}
C {lab_pin.sym} 1620 260 0 1 {name=l84 lab=sense_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M3A l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l85 lab=firstp}
C {lab_pin.sym} -20 520 0 0 {name=l86 lab=cmfb}
C {lab_pin.sym} 20 550 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 520 0 0 {name=M3B l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l89 lab=firstp}
C {lab_pin.sym} 300 520 0 0 {name=l90 lab=cmfb}
C {lab_pin.sym} 340 550 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 340 520 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 520 0 0 {name=M4A l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 1 {name=l93 lab=firstn}
C {lab_pin.sym} 620 520 0 0 {name=l94 lab=cmfb}
C {lab_pin.sym} 660 550 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 660 520 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 520 0 0 {name=M4B l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l97 lab=firstn}
C {lab_pin.sym} 940 520 0 0 {name=l98 lab=cmfb}
C {lab_pin.sym} 980 550 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 980 520 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 520 0 0 {name=MCF l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 1 {name=l101 lab=cmfb}
C {lab_pin.sym} 1260 520 0 0 {name=l102 lab=cmfb}
C {lab_pin.sym} 1300 550 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1300 520 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 520 0 0 {name=MCR l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l105 lab=cmref}
C {lab_pin.sym} 1580 520 0 0 {name=l106 lab=cmref}
C {lab_pin.sym} 1620 550 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1620 520 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 520 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 490 0 1 {name=l109 lab=outp}
C {lab_pin.sym} 1900 520 0 0 {name=l110 lab=firstp}
C {lab_pin.sym} 1940 550 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1940 520 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 520 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 490 0 1 {name=l113 lab=outn}
C {lab_pin.sym} 2220 520 0 0 {name=l114 lab=firstn}
C {lab_pin.sym} 2260 550 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2260 520 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 520 0 0 {name=MB1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 490 0 1 {name=l117 lab=ib_tia}
C {lab_pin.sym} 2540 520 0 0 {name=l118 lab=ib_tia}
C {lab_pin.sym} 2580 550 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2580 520 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 520 0 0 {name=MB2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 490 0 1 {name=l121 lab=ib_tia}
C {lab_pin.sym} 2860 520 0 0 {name=l122 lab=ib_tia}
C {lab_pin.sym} 2900 550 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2900 520 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 520 0 0 {name=MB3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 490 0 1 {name=l125 lab=pbias}
C {lab_pin.sym} 3180 520 0 0 {name=l126 lab=ib_tia}
C {lab_pin.sym} 3220 550 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 3220 520 0 1 {name=l128 lab=vss}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=RF1 w=0.5e-6 l=1238e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 1 {name=l129 lab=outp}
C {lab_pin.sym} 0 810 0 1 {name=l130 lab=inn}
C {sg13g2_pr/rppd.sym} 320 780 0 0 {name=RF2 w=0.5e-6 l=1238e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 750 0 1 {name=l131 lab=outn}
C {lab_pin.sym} 320 810 0 1 {name=l132 lab=inp}
C {sg13g2_pr/cap_cmim.sym} 640 780 0 0 {name=CF1 model=cap_cmim w=8.19e-6 l=8.19e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 750 0 1 {name=l133 lab=inn}
C {lab_pin.sym} 640 810 0 1 {name=l134 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 960 780 0 0 {name=CF2 model=cap_cmim w=8.19e-6 l=8.19e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 750 0 1 {name=l135 lab=inp}
C {lab_pin.sym} 960 810 0 1 {name=l136 lab=outn}
C {sg13g2_pr/rppd.sym} 1280 780 0 0 {name=RZ1 w=0.5e-6 l=87e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 750 0 1 {name=l137 lab=millerp}
C {lab_pin.sym} 1280 810 0 1 {name=l138 lab=firstp}
C {sg13g2_pr/rppd.sym} 1600 780 0 0 {name=RZ2 w=0.5e-6 l=87e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 750 0 1 {name=l139 lab=millern}
C {lab_pin.sym} 1600 810 0 1 {name=l140 lab=firstn}
C {sg13g2_pr/cap_cmim.sym} 1920 780 0 0 {name=CC1 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 750 0 1 {name=l141 lab=millerp}
C {lab_pin.sym} 1920 810 0 1 {name=l142 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 2240 780 0 0 {name=CC2 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 750 0 1 {name=l143 lab=millern}
C {lab_pin.sym} 2240 810 0 1 {name=l144 lab=outn}
C {capa.sym} 0 1040 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1010 0 1 {name=l145 lab=firstp}
C {lab_pin.sym} 0 1070 0 1 {name=l146 lab=vss}
C {capa.sym} 320 1040 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 1010 0 1 {name=l147 lab=firstn}
C {lab_pin.sym} 320 1070 0 1 {name=l148 lab=vss}
C {capa.sym} 640 1040 0 0 {name=CW3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 1010 0 1 {name=l149 lab=tail}
C {lab_pin.sym} 640 1070 0 1 {name=l150 lab=vss}
C {capa.sym} 960 1040 0 0 {name=CW4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 1010 0 1 {name=l151 lab=sense_a}
C {lab_pin.sym} 960 1070 0 1 {name=l152 lab=vss}
C {capa.sym} 1280 1040 0 0 {name=CW5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 1010 0 1 {name=l153 lab=sense_b}
C {lab_pin.sym} 1280 1070 0 1 {name=l154 lab=vss}
C {capa.sym} 1600 1040 0 0 {name=CW6 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 1010 0 1 {name=l155 lab=outp}
C {lab_pin.sym} 1600 1070 0 1 {name=l156 lab=vss}
C {capa.sym} 1920 1040 0 0 {name=CW7 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1920 1010 0 1 {name=l157 lab=outn}
C {lab_pin.sym} 1920 1070 0 1 {name=l158 lab=vss}
C {capa.sym} 2240 1040 0 0 {name=CW8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2240 1010 0 1 {name=l159 lab=inp}
C {lab_pin.sym} 2240 1070 0 1 {name=l160 lab=vss}
C {capa.sym} 2560 1040 0 0 {name=CW9 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2560 1010 0 1 {name=l161 lab=inn}
C {lab_pin.sym} 2560 1070 0 1 {name=l162 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2560 780 0 0 {name=CAB1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2560 750 0 1 {name=l163 lab=pushp}
C {lab_pin.sym} 2560 810 0 1 {name=l164 lab=firstp}
C {sg13g2_pr/cap_cmim.sym} 2880 780 0 0 {name=CAB2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2880 750 0 1 {name=l165 lab=pushn}
C {lab_pin.sym} 2880 810 0 1 {name=l166 lab=firstn}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 780 0 0 {name=MAB1 l=120u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 750 0 1 {name=l167 lab=pbias}
C {lab_pin.sym} 3180 780 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 3220 810 0 1 {name=l169 lab=pushp}
C {lab_pin.sym} 3220 780 0 1 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3520 780 0 0 {name=MAB2 l=120u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 750 0 1 {name=l171 lab=pbias}
C {lab_pin.sym} 3500 780 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 3540 810 0 1 {name=l173 lab=pushn}
C {lab_pin.sym} 3540 780 0 1 {name=l174 lab=vdd}
C {capa.sym} 2880 1040 0 0 {name=CW10 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2880 1010 0 1 {name=l175 lab=pushp}
C {lab_pin.sym} 2880 1070 0 1 {name=l176 lab=vss}
C {capa.sym} 3200 1040 0 0 {name=CW11 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3200 1010 0 1 {name=l177 lab=pushn}
C {lab_pin.sym} 3200 1070 0 1 {name=l178 lab=vss}
T {1 uA unit, L=2u for mirror accuracy} 40 40 0 0 0.2 0.2 {}
T {tail unit 1 of 4} 360 40 0 0 0.2 0.2 {}
T {tail unit 2 of 4} 680 40 0 0 0.2 0.2 {}
T {tail unit 3 of 4} 1000 40 0 0 0.2 0.2 {}
T {tail unit 4 of 4} 1320 40 0 0 0.2 0.2 {}
T {1 uA output pull-up unit, gate AC-coupled to firstp} 1640 40 0 0 0.2 0.2 {}
T {pull-up unit} 1960 40 0 0 0.2 0.2 {}
T {pull-up unit} 2280 40 0 0 0.2 0.2 {}
T {1 uA output pull-up unit, gate AC-coupled to firstn} 2600 40 0 0 0.2 0.2 {}
T {pull-up unit} 2920 40 0 0 0.2 0.2 {}
T {pull-up unit} 3240 40 0 0 0.2 0.2 {}
T {CM sense tail unit} 3560 40 0 0 0.2 0.2 {}
T {CM sense tail unit} 3880 40 0 0 0.2 0.2 {}
T {50 nA keeper lifts firstp while the input pair is off, to avoid a latch with the outputs at vdd} 4200 40 0 0 0.2 0.2 {}
T {50 nA keeper, as MK1 for firstn} 4520 40 0 0 0.2 0.2 {}
T {2 uA, wide and short for gm with low Cgs} 40 300 0 0 0.2 0.2 {}
T {2 uA, wide and short for gm with low Cgs} 360 300 0 0 0.2 0.2 {}
T {long, Vov near 0.5 V so it stays linear at 0.6 V swing} 680 300 0 0 0.2 0.2 {}
T {matches MA} 1000 300 0 0 0.2 0.2 {}
T {matches MA} 1320 300 0 0 0.2 0.2 {}
T {matches MA} 1640 300 0 0 0.2 0.2 {}
T {first stage load unit, 2 uA from two} 40 560 0 0 0.2 0.2 {}
T {first stage load unit} 360 560 0 0 0.2 0.2 {}
T {first stage load unit} 680 560 0 0 0.2 0.2 {}
T {first stage load unit} 1000 560 0 0 0.2 0.2 {}
T {CMFB diode, 1 uA, mirrors 1:2 into the loads} 1320 560 0 0 0.2 0.2 {}
T {dummy diode keeps the reference drains at MCF level} 1640 560 0 0 0.2 0.2 {}
T {3 uA, Vgs holds the load drain above Vdsat} 1960 560 0 0 0.2 0.2 {}
T {3 uA, Vgs holds the load drain above Vdsat} 2280 560 0 0 0.2 0.2 {}
T {ib_tia diode unit, 2 uA in two, L=4u so MB3 copies well at high Vds} 2600 560 0 0 0.2 0.2 {}
T {ib_tia diode unit} 2920 560 0 0 0.2 0.2 {}
T {1 uA into the PMOS bias diode} 3240 560 0 0 0.2 0.2 {}
T {Rf 0.63 MOhm, 0.625 MOhm times t(16), centres code 16 on 400 /V once the guard keeps settling out of the gain} 40 820 0 0 0.2 0.2 {}
T {Rf 0.63 MOhm, 0.625 MOhm times t(16), centres code 16 on 400 /V once the guard keeps settling out of the gain} 360 820 0 0 0.2 0.2 {}
T {Cf 0.10 pF keeps Rf Cf at 83 ns, bottom plate on the output} 680 820 0 0 0.2 0.2 {}
T {Cf 0.10 pF keeps Rf Cf at 83 ns, bottom plate on the output} 1000 820 0 0 0.2 0.2 {}
T {45 kOhm, above 1/gm of M5 so the zero sits in the left half plane} 1320 820 0 0 0.2 0.2 {}
T {45 kOhm, above 1/gm of M5 so the zero sits in the left half plane} 1640 820 0 0 0.2 0.2 {}
T {Miller 0.39 pF, loop crossover near 5 MHz} 1960 820 0 0 0.2 0.2 {}
T {Miller 0.39 pF, loop crossover near 5 MHz} 2280 820 0 0 0.2 0.2 {}
T {wire load estimate} 40 1080 0 0 0.2 0.2 {}
T {wire load estimate} 360 1080 0 0 0.2 0.2 {}
T {wire load estimate} 680 1080 0 0 0.2 0.2 {}
T {wire load estimate} 1000 1080 0 0 0.2 0.2 {}
T {wire load estimate} 1320 1080 0 0 0.2 0.2 {}
T {wire load estimate} 1640 1080 0 0 0.2 0.2 {}
T {wire load estimate} 1960 1080 0 0 0.2 0.2 {}
T {wire load estimate} 2280 1080 0 0 0.2 0.2 {}
T {wire load estimate} 2600 1080 0 0 0.2 0.2 {}
T {0.2 pF, ten times the pull-up gate load} 2600 820 0 0 0.2 0.2 {}
T {0.2 pF, ten times the pull-up gate load} 2920 820 0 0 0.2 0.2 {}
T {triode, about 8 MOhm at tt, so the coupling outlasts the filter charge} 3240 820 0 0 0.2 0.2 {}
T {triode, about 8 MOhm at tt, so the coupling outlasts the filter charge} 3560 820 0 0 0.2 0.2 {}
T {wire load estimate} 2920 1080 0 0 0.2 0.2 {}
T {wire load estimate} 3240 1080 0 0 0.2 0.2 {}
