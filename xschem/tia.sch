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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib_tia}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_tia}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {ib_tia diode unit, 2 uA in two, L=4u so MB3 copies well at high Vds} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MB2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=ib_tia}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ib_tia}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {ib_tia diode unit} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=MB3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=ib_tia}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {half a unit, 0.5 uA into the PMOS bias diode} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MB4 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=pbias}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vdd}
T {PMOS bias diode, 0.5 uA per 1u/2u of width} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=MT1 l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vdd}
T {input tail 1.5 uA} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MT2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=cmtail}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vdd}
T {CMFB tail 1 uA, half of it into the diodes when balanced} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 260 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 230 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2540 260 0 0 {name=l58 lab=pbias}
C {lab_pin.sym} 2580 290 0 1 {name=l59 lab=firstp}
C {lab_pin.sym} 2580 260 0 1 {name=l60 lab=vdd}
T {first-stage load, 2 uA equals B times the diode current} 2600 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 260 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 230 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2860 260 0 0 {name=l62 lab=pbias}
C {lab_pin.sym} 2900 290 0 1 {name=l63 lab=firstn}
C {lab_pin.sym} 2900 260 0 1 {name=l64 lab=vdd}
T {first-stage load, as MP1} 2920 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M5 l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l65 lab=outp}
C {lab_pin.sym} -20 520 0 0 {name=l66 lab=firstp}
C {lab_pin.sym} 20 550 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l68 lab=vss}
T {output sink, wide for gm at 2.5 uA against the output load} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 520 0 0 {name=M6 l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l69 lab=outn}
C {lab_pin.sym} 300 520 0 0 {name=l70 lab=firstn}
C {lab_pin.sym} 340 550 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 340 520 0 1 {name=l72 lab=vss}
T {output sink, as M5} 360 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 520 0 0 {name=ML1 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 620 520 0 0 {name=l74 lab=pushp}
C {lab_pin.sym} 660 550 0 1 {name=l75 lab=outp}
C {lab_pin.sym} 660 520 0 1 {name=l76 lab=vdd}
T {pull-up 2.5 uA, covers Rf and the sense resistor up to 1.1 V of swing} 680 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 520 0 0 {name=ML2 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 940 520 0 0 {name=l78 lab=pushn}
C {lab_pin.sym} 980 550 0 1 {name=l79 lab=outn}
C {lab_pin.sym} 980 520 0 1 {name=l80 lab=vdd}
T {pull-up, as ML1} 1000 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 520 0 0 {name=CAB1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l81 lab=pushp}
C {lab_pin.sym} 1280 550 0 1 {name=l82 lab=firstp}
T {0.2 pF class-AB coupling, ten times the pull-up gate} 1320 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 520 0 0 {name=CAB2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 490 0 1 {name=l83 lab=pushn}
C {lab_pin.sym} 1600 550 0 1 {name=l84 lab=firstn}
T {0.2 pF class-AB coupling} 1640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 520 0 0 {name=MAB1 l=120u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 490 0 1 {name=l85 lab=pbias}
C {lab_pin.sym} 1900 520 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1940 550 0 1 {name=l87 lab=pushp}
C {lab_pin.sym} 1940 520 0 1 {name=l88 lab=vdd}
T {triode, about 7 MOhm at tt, so the coupling outlasts the 1.25 us guard} 1960 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 520 0 0 {name=MAB2 l=120u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 490 0 1 {name=l89 lab=pbias}
C {lab_pin.sym} 2220 520 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 2260 550 0 1 {name=l91 lab=pushn}
C {lab_pin.sym} 2260 520 0 1 {name=l92 lab=vdd}
T {triode, as MAB1} 2280 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2560 520 0 0 {name=RZ1 w=0.5e-6 l=340.76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 490 0 1 {name=l93 lab=millerp}
C {lab_pin.sym} 2560 550 0 1 {name=l94 lab=firstp}
T {175 kOhm nulling, 14 Rf units drawn in series, about five times 1/gm of M5, puts the zero near 6 MHz in the left half plane} 2600 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2880 520 0 0 {name=RZ2 w=0.5e-6 l=340.76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 490 0 1 {name=l95 lab=millern}
C {lab_pin.sym} 2880 550 0 1 {name=l96 lab=firstn}
T {175 kOhm nulling, as RZ1} 2920 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 520 0 0 {name=CC1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 490 0 1 {name=l97 lab=millerp}
C {lab_pin.sym} 3200 550 0 1 {name=l98 lab=outp}
T {Miller 0.20 pF, loop crossover near 5 MHz at tt} 3240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3520 520 0 0 {name=CC2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3520 490 0 1 {name=l99 lab=millern}
C {lab_pin.sym} 3520 550 0 1 {name=l100 lab=outn}
T {Miller 0.20 pF} 3560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 780 0 0 {name=CF1 model=cap_cmim w=8.9e-6 l=8.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 750 0 1 {name=l105 lab=inn}
C {lab_pin.sym} 640 810 0 1 {name=l106 lab=outp}
T {Cf 0.12 pF, input capacitance stays under 1.5 Cf, bottom plate on the output} 680 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 780 0 0 {name=CF2 model=cap_cmim w=8.9e-6 l=8.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 750 0 1 {name=l107 lab=inp}
C {lab_pin.sym} 960 810 0 1 {name=l108 lab=outn}
T {Cf 0.12 pF} 1000 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=RS1 w=0.5e-6 l=3937e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 1 {name=l109 lab=outp}
C {lab_pin.sym} 0 1070 0 1 {name=l110 lab=cm}
T {2 MOhm CM sense, linear at any swing and 0.55 uA of load at 1.1 V, drawn as 40 segments of 98.43 um} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1040 0 0 {name=RS2 w=0.5e-6 l=3937e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1010 0 1 {name=l111 lab=outn}
C {lab_pin.sym} 320 1070 0 1 {name=l112 lab=cm}
T {2 MOhm CM sense} 360 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1040 0 0 {name=CS1 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1010 0 1 {name=l113 lab=outp}
C {lab_pin.sym} 640 1070 0 1 {name=l114 lab=cm}
T {0.12 pF carries the CM sense above the resistors' own pole} 680 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1040 0 0 {name=CS2 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1010 0 1 {name=l115 lab=outn}
C {lab_pin.sym} 960 1070 0 1 {name=l116 lab=cm}
T {0.12 pF, as CS1} 1000 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1040 0 0 {name=MA1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 1 {name=l117 lab=cmtail}
C {lab_pin.sym} 1260 1040 0 0 {name=l118 lab=cm}
C {lab_pin.sym} 1300 1070 0 1 {name=l119 lab=dp}
C {lab_pin.sym} 1300 1040 0 1 {name=l120 lab=cmtail}
T {CM sense into MD1, so the CM loop sees the DM loop's poles} 1320 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1040 0 0 {name=MA2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l121 lab=cmtail}
C {lab_pin.sym} 1580 1040 0 0 {name=l122 lab=cm}
C {lab_pin.sym} 1620 1070 0 1 {name=l123 lab=dn}
C {lab_pin.sym} 1620 1040 0 1 {name=l124 lab=cmtail}
T {CM sense into MD2} 1640 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1040 0 0 {name=MR1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1010 0 1 {name=l125 lab=cmtail}
C {lab_pin.sym} 1900 1040 0 0 {name=l126 lab=vrefq}
C {lab_pin.sym} 1940 1070 0 1 {name=l127 lab=cmdummy}
C {lab_pin.sym} 1940 1040 0 1 {name=l128 lab=cmtail}
T {reference side, matches MA1} 1960 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1040 0 0 {name=MR2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1010 0 1 {name=l129 lab=cmtail}
C {lab_pin.sym} 2220 1040 0 0 {name=l130 lab=vrefq}
C {lab_pin.sym} 2260 1070 0 1 {name=l131 lab=cmdummy}
C {lab_pin.sym} 2260 1040 0 1 {name=l132 lab=cmtail}
T {reference side, matches MA2} 2280 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 1040 0 0 {name=MDR l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1010 0 1 {name=l133 lab=cmdummy}
C {lab_pin.sym} 2540 1040 0 0 {name=l134 lab=cmdummy}
C {lab_pin.sym} 2580 1070 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2580 1040 0 1 {name=l136 lab=vss}
T {dummy diode holds the reference drains at the MD1 level} 2600 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2880 1040 0 0 {name=RV w=0.5e-6 l=1969e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 1010 0 1 {name=l137 lab=vref}
C {lab_pin.sym} 2880 1070 0 1 {name=l138 lab=vrefq}
T {1 MOhm and CV, 160 kHz low-pass, so the sense pair's common source does not kick the vref pin at each chopping edge, drawn as 20 segments of 98.43 um} 2920 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 1040 0 0 {name=CV model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 1010 0 1 {name=l139 lab=vrefq}
C {lab_pin.sym} 3200 1070 0 1 {name=l140 lab=vss}
T {1 pF} 3240 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=M1_1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l_M1_1_d lab=tail}
C {lab_pin.sym} -20 1600 0 0 {name=l_M1_1_g lab=inn}
C {lab_pin.sym} 20 1630 0 1 {name=l_M1_1_s lab=dp}
C {lab_pin.sym} 20 1600 0 1 {name=l_M1_1_b lab=tail}
T {input pair, two 1/2 units a side in common centroid with M2; W/L=1 holds the pair in moderate inversion (gm/Id near 8 /V), which raises the slew for a given UGB over a wide pair} 40 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1600 0 0 {name=M1_2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1570 0 1 {name=l_M1_2_d lab=tail}
C {lab_pin.sym} 300 1600 0 0 {name=l_M1_2_g lab=inn}
C {lab_pin.sym} 340 1630 0 1 {name=l_M1_2_s lab=dp}
C {lab_pin.sym} 340 1600 0 1 {name=l_M1_2_b lab=tail}
T {unit 2 of 2} 360 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1600 0 0 {name=M2_1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1570 0 1 {name=l_M2_1_d lab=tail}
C {lab_pin.sym} 620 1600 0 0 {name=l_M2_1_g lab=inp}
C {lab_pin.sym} 660 1630 0 1 {name=l_M2_1_s lab=dn}
C {lab_pin.sym} 660 1600 0 1 {name=l_M2_1_b lab=tail}
T {input pair, as M1} 680 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1600 0 0 {name=M2_2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1570 0 1 {name=l_M2_2_d lab=tail}
C {lab_pin.sym} 940 1600 0 0 {name=l_M2_2_g lab=inp}
C {lab_pin.sym} 980 1630 0 1 {name=l_M2_2_s lab=dn}
C {lab_pin.sym} 980 1600 0 1 {name=l_M2_2_b lab=tail}
T {unit 2 of 2} 1000 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1600 0 0 {name=MD1_1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1570 0 1 {name=l_MD1_1_d lab=dp}
C {lab_pin.sym} 1260 1600 0 0 {name=l_MD1_1_g lab=dp}
C {lab_pin.sym} 1300 1630 0 1 {name=l_MD1_1_s lab=vss}
C {lab_pin.sym} 1300 1600 0 1 {name=l_MD1_1_b lab=vss}
T {diode load, two 0.5/2 units in common centroid with MD2, 0.75 uA of pair plus 0.25 uA of CMFB} 1320 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1600 0 0 {name=MD1_2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l_MD1_2_d lab=dp}
C {lab_pin.sym} 1580 1600 0 0 {name=l_MD1_2_g lab=dp}
C {lab_pin.sym} 1620 1630 0 1 {name=l_MD1_2_s lab=vss}
C {lab_pin.sym} 1620 1600 0 1 {name=l_MD1_2_b lab=vss}
T {unit 2 of 2} 1640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1600 0 0 {name=MD2_1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1570 0 1 {name=l_MD2_1_d lab=dn}
C {lab_pin.sym} 1900 1600 0 0 {name=l_MD2_1_g lab=dn}
C {lab_pin.sym} 1940 1630 0 1 {name=l_MD2_1_s lab=vss}
C {lab_pin.sym} 1940 1600 0 1 {name=l_MD2_1_b lab=vss}
T {diode load, as MD1} 1960 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1600 0 0 {name=MD2_2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1570 0 1 {name=l_MD2_2_d lab=dn}
C {lab_pin.sym} 2220 1600 0 0 {name=l_MD2_2_g lab=dn}
C {lab_pin.sym} 2260 1630 0 1 {name=l_MD2_2_s lab=vss}
C {lab_pin.sym} 2260 1600 0 1 {name=l_MD2_2_b lab=vss}
T {unit 2 of 2} 2280 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 1600 0 0 {name=MN1A_1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1570 0 1 {name=l_MN1A_1_d lab=firstp}
C {lab_pin.sym} 2540 1600 0 0 {name=l_MN1A_1_g lab=dp}
C {lab_pin.sym} 2580 1630 0 1 {name=l_MN1A_1_s lab=vss}
C {lab_pin.sym} 2580 1600 0 1 {name=l_MN1A_1_b lab=vss}
T {mirror, four diode units for B = 2, drain at one Vgs of M5 as the diode is; B = 2 doubles the pair's gm into the first-stage node for 1 uA, so Cc stays well above the node's own capacitance, and B = 3 would pass the 14 uA budget} 2600 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 1600 0 0 {name=MN1A_2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 1570 0 1 {name=l_MN1A_2_d lab=firstp}
C {lab_pin.sym} 2860 1600 0 0 {name=l_MN1A_2_g lab=dp}
C {lab_pin.sym} 2900 1630 0 1 {name=l_MN1A_2_s lab=vss}
C {lab_pin.sym} 2900 1600 0 1 {name=l_MN1A_2_b lab=vss}
T {unit 2 of 2} 2920 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1600 0 0 {name=MN1B_1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1570 0 1 {name=l_MN1B_1_d lab=firstp}
C {lab_pin.sym} 3180 1600 0 0 {name=l_MN1B_1_g lab=dp}
C {lab_pin.sym} 3220 1630 0 1 {name=l_MN1B_1_s lab=vss}
C {lab_pin.sym} 3220 1600 0 1 {name=l_MN1B_1_b lab=vss}
T {mirror unit} 3240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 1600 0 0 {name=MN1B_2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 1570 0 1 {name=l_MN1B_2_d lab=firstp}
C {lab_pin.sym} 3500 1600 0 0 {name=l_MN1B_2_g lab=dp}
C {lab_pin.sym} 3540 1630 0 1 {name=l_MN1B_2_s lab=vss}
C {lab_pin.sym} 3540 1600 0 1 {name=l_MN1B_2_b lab=vss}
T {unit 2 of 2} 3560 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 1600 0 0 {name=MN2A_1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 1570 0 1 {name=l_MN2A_1_d lab=firstn}
C {lab_pin.sym} 3820 1600 0 0 {name=l_MN2A_1_g lab=dn}
C {lab_pin.sym} 3860 1630 0 1 {name=l_MN2A_1_s lab=vss}
C {lab_pin.sym} 3860 1600 0 1 {name=l_MN2A_1_b lab=vss}
T {mirror, as MN1A, into firstn} 3880 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4160 1600 0 0 {name=MN2A_2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 1570 0 1 {name=l_MN2A_2_d lab=firstn}
C {lab_pin.sym} 4140 1600 0 0 {name=l_MN2A_2_g lab=dn}
C {lab_pin.sym} 4180 1630 0 1 {name=l_MN2A_2_s lab=vss}
C {lab_pin.sym} 4180 1600 0 1 {name=l_MN2A_2_b lab=vss}
T {unit 2 of 2} 4200 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4480 1600 0 0 {name=MN2B_1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 1570 0 1 {name=l_MN2B_1_d lab=firstn}
C {lab_pin.sym} 4460 1600 0 0 {name=l_MN2B_1_g lab=dn}
C {lab_pin.sym} 4500 1630 0 1 {name=l_MN2B_1_s lab=vss}
C {lab_pin.sym} 4500 1600 0 1 {name=l_MN2B_1_b lab=vss}
T {mirror unit} 4520 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 1600 0 0 {name=MN2B_2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 1570 0 1 {name=l_MN2B_2_d lab=firstn}
C {lab_pin.sym} 4780 1600 0 0 {name=l_MN2B_2_g lab=dn}
C {lab_pin.sym} 4820 1630 0 1 {name=l_MN2B_2_s lab=vss}
C {lab_pin.sym} 4820 1600 0 1 {name=l_MN2B_2_b lab=vss}
T {unit 2 of 2} 4840 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1900 0 0 {name=RF1_1 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1870 0 1 {name=l_RF1_1_a lab=outp}
C {lab_pin.sym} 0 1930 0 1 {name=l_RF1_1_b lab=rf1_1}
T {Rf, 53 units in series, 0.66 MOhm, centres code 16 on 400 /V at tt with the drawn core; the unit of every gain resistor is rppd 0.5/24.34 um, about 12.65 kOhm, so Rf Rb / (Rx Ry) is a ratio of counts (53 x 30 / 5 / 5)} 40 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 160 1900 0 0 {name=RF1_2 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 1870 0 1 {name=l_RF1_2_a lab=rf1_1}
C {lab_pin.sym} 160 1930 0 1 {name=l_RF1_2_b lab=rf1_2}
C {sg13g2_pr/rppd.sym} 320 1900 0 0 {name=RF1_3 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1870 0 1 {name=l_RF1_3_a lab=rf1_2}
C {lab_pin.sym} 320 1930 0 1 {name=l_RF1_3_b lab=rf1_3}
C {sg13g2_pr/rppd.sym} 480 1900 0 0 {name=RF1_4 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1870 0 1 {name=l_RF1_4_a lab=rf1_3}
C {lab_pin.sym} 480 1930 0 1 {name=l_RF1_4_b lab=rf1_4}
C {sg13g2_pr/rppd.sym} 640 1900 0 0 {name=RF1_5 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1870 0 1 {name=l_RF1_5_a lab=rf1_4}
C {lab_pin.sym} 640 1930 0 1 {name=l_RF1_5_b lab=rf1_5}
C {sg13g2_pr/rppd.sym} 800 1900 0 0 {name=RF1_6 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1870 0 1 {name=l_RF1_6_a lab=rf1_5}
C {lab_pin.sym} 800 1930 0 1 {name=l_RF1_6_b lab=rf1_6}
C {sg13g2_pr/rppd.sym} 960 1900 0 0 {name=RF1_7 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1870 0 1 {name=l_RF1_7_a lab=rf1_6}
C {lab_pin.sym} 960 1930 0 1 {name=l_RF1_7_b lab=rf1_7}
C {sg13g2_pr/rppd.sym} 1120 1900 0 0 {name=RF1_8 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 1870 0 1 {name=l_RF1_8_a lab=rf1_7}
C {lab_pin.sym} 1120 1930 0 1 {name=l_RF1_8_b lab=rf1_8}
C {sg13g2_pr/rppd.sym} 1280 1900 0 0 {name=RF1_9 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1870 0 1 {name=l_RF1_9_a lab=rf1_8}
C {lab_pin.sym} 1280 1930 0 1 {name=l_RF1_9_b lab=rf1_9}
C {sg13g2_pr/rppd.sym} 1440 1900 0 0 {name=RF1_10 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1870 0 1 {name=l_RF1_10_a lab=rf1_9}
C {lab_pin.sym} 1440 1930 0 1 {name=l_RF1_10_b lab=rf1_10}
C {sg13g2_pr/rppd.sym} 1600 1900 0 0 {name=RF1_11 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1870 0 1 {name=l_RF1_11_a lab=rf1_10}
C {lab_pin.sym} 1600 1930 0 1 {name=l_RF1_11_b lab=rf1_11}
C {sg13g2_pr/rppd.sym} 1760 1900 0 0 {name=RF1_12 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 1870 0 1 {name=l_RF1_12_a lab=rf1_11}
C {lab_pin.sym} 1760 1930 0 1 {name=l_RF1_12_b lab=rf1_12}
C {sg13g2_pr/rppd.sym} 1920 1900 0 0 {name=RF1_13 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1870 0 1 {name=l_RF1_13_a lab=rf1_12}
C {lab_pin.sym} 1920 1930 0 1 {name=l_RF1_13_b lab=rf1_13}
C {sg13g2_pr/rppd.sym} 2080 1900 0 0 {name=RF1_14 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 1870 0 1 {name=l_RF1_14_a lab=rf1_13}
C {lab_pin.sym} 2080 1930 0 1 {name=l_RF1_14_b lab=rf1_14}
C {sg13g2_pr/rppd.sym} 2240 1900 0 0 {name=RF1_15 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 1870 0 1 {name=l_RF1_15_a lab=rf1_14}
C {lab_pin.sym} 2240 1930 0 1 {name=l_RF1_15_b lab=rf1_15}
C {sg13g2_pr/rppd.sym} 2400 1900 0 0 {name=RF1_16 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1870 0 1 {name=l_RF1_16_a lab=rf1_15}
C {lab_pin.sym} 2400 1930 0 1 {name=l_RF1_16_b lab=rf1_16}
C {sg13g2_pr/rppd.sym} 2560 1900 0 0 {name=RF1_17 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 1870 0 1 {name=l_RF1_17_a lab=rf1_16}
C {lab_pin.sym} 2560 1930 0 1 {name=l_RF1_17_b lab=rf1_17}
C {sg13g2_pr/rppd.sym} 2720 1900 0 0 {name=RF1_18 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2720 1870 0 1 {name=l_RF1_18_a lab=rf1_17}
C {lab_pin.sym} 2720 1930 0 1 {name=l_RF1_18_b lab=rf1_18}
C {sg13g2_pr/rppd.sym} 2880 1900 0 0 {name=RF1_19 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 1870 0 1 {name=l_RF1_19_a lab=rf1_18}
C {lab_pin.sym} 2880 1930 0 1 {name=l_RF1_19_b lab=rf1_19}
C {sg13g2_pr/rppd.sym} 3040 1900 0 0 {name=RF1_20 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3040 1870 0 1 {name=l_RF1_20_a lab=rf1_19}
C {lab_pin.sym} 3040 1930 0 1 {name=l_RF1_20_b lab=rf1_20}
C {sg13g2_pr/rppd.sym} 3200 1900 0 0 {name=RF1_21 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 1870 0 1 {name=l_RF1_21_a lab=rf1_20}
C {lab_pin.sym} 3200 1930 0 1 {name=l_RF1_21_b lab=rf1_21}
C {sg13g2_pr/rppd.sym} 3360 1900 0 0 {name=RF1_22 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 1870 0 1 {name=l_RF1_22_a lab=rf1_21}
C {lab_pin.sym} 3360 1930 0 1 {name=l_RF1_22_b lab=rf1_22}
C {sg13g2_pr/rppd.sym} 3520 1900 0 0 {name=RF1_23 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 1870 0 1 {name=l_RF1_23_a lab=rf1_22}
C {lab_pin.sym} 3520 1930 0 1 {name=l_RF1_23_b lab=rf1_23}
C {sg13g2_pr/rppd.sym} 3680 1900 0 0 {name=RF1_24 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3680 1870 0 1 {name=l_RF1_24_a lab=rf1_23}
C {lab_pin.sym} 3680 1930 0 1 {name=l_RF1_24_b lab=rf1_24}
C {sg13g2_pr/rppd.sym} 3840 1900 0 0 {name=RF1_25 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3840 1870 0 1 {name=l_RF1_25_a lab=rf1_24}
C {lab_pin.sym} 3840 1930 0 1 {name=l_RF1_25_b lab=rf1_25}
C {sg13g2_pr/rppd.sym} 4000 1900 0 0 {name=RF1_26 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 1870 0 1 {name=l_RF1_26_a lab=rf1_25}
C {lab_pin.sym} 4000 1930 0 1 {name=l_RF1_26_b lab=rf1_26}
C {sg13g2_pr/rppd.sym} 4160 1900 0 0 {name=RF1_27 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4160 1870 0 1 {name=l_RF1_27_a lab=rf1_26}
C {lab_pin.sym} 4160 1930 0 1 {name=l_RF1_27_b lab=rf1_27}
C {sg13g2_pr/rppd.sym} 4320 1900 0 0 {name=RF1_28 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4320 1870 0 1 {name=l_RF1_28_a lab=rf1_27}
C {lab_pin.sym} 4320 1930 0 1 {name=l_RF1_28_b lab=rf1_28}
C {sg13g2_pr/rppd.sym} 4480 1900 0 0 {name=RF1_29 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4480 1870 0 1 {name=l_RF1_29_a lab=rf1_28}
C {lab_pin.sym} 4480 1930 0 1 {name=l_RF1_29_b lab=rf1_29}
C {sg13g2_pr/rppd.sym} 4640 1900 0 0 {name=RF1_30 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4640 1870 0 1 {name=l_RF1_30_a lab=rf1_29}
C {lab_pin.sym} 4640 1930 0 1 {name=l_RF1_30_b lab=rf1_30}
C {sg13g2_pr/rppd.sym} 4800 1900 0 0 {name=RF1_31 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 1870 0 1 {name=l_RF1_31_a lab=rf1_30}
C {lab_pin.sym} 4800 1930 0 1 {name=l_RF1_31_b lab=rf1_31}
C {sg13g2_pr/rppd.sym} 4960 1900 0 0 {name=RF1_32 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4960 1870 0 1 {name=l_RF1_32_a lab=rf1_31}
C {lab_pin.sym} 4960 1930 0 1 {name=l_RF1_32_b lab=rf1_32}
C {sg13g2_pr/rppd.sym} 5120 1900 0 0 {name=RF1_33 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5120 1870 0 1 {name=l_RF1_33_a lab=rf1_32}
C {lab_pin.sym} 5120 1930 0 1 {name=l_RF1_33_b lab=rf1_33}
C {sg13g2_pr/rppd.sym} 5280 1900 0 0 {name=RF1_34 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5280 1870 0 1 {name=l_RF1_34_a lab=rf1_33}
C {lab_pin.sym} 5280 1930 0 1 {name=l_RF1_34_b lab=rf1_34}
C {sg13g2_pr/rppd.sym} 5440 1900 0 0 {name=RF1_35 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5440 1870 0 1 {name=l_RF1_35_a lab=rf1_34}
C {lab_pin.sym} 5440 1930 0 1 {name=l_RF1_35_b lab=rf1_35}
C {sg13g2_pr/rppd.sym} 5600 1900 0 0 {name=RF1_36 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 1870 0 1 {name=l_RF1_36_a lab=rf1_35}
C {lab_pin.sym} 5600 1930 0 1 {name=l_RF1_36_b lab=rf1_36}
C {sg13g2_pr/rppd.sym} 5760 1900 0 0 {name=RF1_37 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5760 1870 0 1 {name=l_RF1_37_a lab=rf1_36}
C {lab_pin.sym} 5760 1930 0 1 {name=l_RF1_37_b lab=rf1_37}
C {sg13g2_pr/rppd.sym} 5920 1900 0 0 {name=RF1_38 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5920 1870 0 1 {name=l_RF1_38_a lab=rf1_37}
C {lab_pin.sym} 5920 1930 0 1 {name=l_RF1_38_b lab=rf1_38}
C {sg13g2_pr/rppd.sym} 6080 1900 0 0 {name=RF1_39 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6080 1870 0 1 {name=l_RF1_39_a lab=rf1_38}
C {lab_pin.sym} 6080 1930 0 1 {name=l_RF1_39_b lab=rf1_39}
C {sg13g2_pr/rppd.sym} 6240 1900 0 0 {name=RF1_40 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6240 1870 0 1 {name=l_RF1_40_a lab=rf1_39}
C {lab_pin.sym} 6240 1930 0 1 {name=l_RF1_40_b lab=rf1_40}
C {sg13g2_pr/rppd.sym} 6400 1900 0 0 {name=RF1_41 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6400 1870 0 1 {name=l_RF1_41_a lab=rf1_40}
C {lab_pin.sym} 6400 1930 0 1 {name=l_RF1_41_b lab=rf1_41}
C {sg13g2_pr/rppd.sym} 6560 1900 0 0 {name=RF1_42 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6560 1870 0 1 {name=l_RF1_42_a lab=rf1_41}
C {lab_pin.sym} 6560 1930 0 1 {name=l_RF1_42_b lab=rf1_42}
C {sg13g2_pr/rppd.sym} 6720 1900 0 0 {name=RF1_43 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6720 1870 0 1 {name=l_RF1_43_a lab=rf1_42}
C {lab_pin.sym} 6720 1930 0 1 {name=l_RF1_43_b lab=rf1_43}
C {sg13g2_pr/rppd.sym} 6880 1900 0 0 {name=RF1_44 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6880 1870 0 1 {name=l_RF1_44_a lab=rf1_43}
C {lab_pin.sym} 6880 1930 0 1 {name=l_RF1_44_b lab=rf1_44}
C {sg13g2_pr/rppd.sym} 7040 1900 0 0 {name=RF1_45 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7040 1870 0 1 {name=l_RF1_45_a lab=rf1_44}
C {lab_pin.sym} 7040 1930 0 1 {name=l_RF1_45_b lab=rf1_45}
C {sg13g2_pr/rppd.sym} 7200 1900 0 0 {name=RF1_46 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7200 1870 0 1 {name=l_RF1_46_a lab=rf1_45}
C {lab_pin.sym} 7200 1930 0 1 {name=l_RF1_46_b lab=rf1_46}
C {sg13g2_pr/rppd.sym} 7360 1900 0 0 {name=RF1_47 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7360 1870 0 1 {name=l_RF1_47_a lab=rf1_46}
C {lab_pin.sym} 7360 1930 0 1 {name=l_RF1_47_b lab=rf1_47}
C {sg13g2_pr/rppd.sym} 7520 1900 0 0 {name=RF1_48 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7520 1870 0 1 {name=l_RF1_48_a lab=rf1_47}
C {lab_pin.sym} 7520 1930 0 1 {name=l_RF1_48_b lab=rf1_48}
C {sg13g2_pr/rppd.sym} 7680 1900 0 0 {name=RF1_49 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7680 1870 0 1 {name=l_RF1_49_a lab=rf1_48}
C {lab_pin.sym} 7680 1930 0 1 {name=l_RF1_49_b lab=rf1_49}
C {sg13g2_pr/rppd.sym} 7840 1900 0 0 {name=RF1_50 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7840 1870 0 1 {name=l_RF1_50_a lab=rf1_49}
C {lab_pin.sym} 7840 1930 0 1 {name=l_RF1_50_b lab=rf1_50}
C {sg13g2_pr/rppd.sym} 8000 1900 0 0 {name=RF1_51 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8000 1870 0 1 {name=l_RF1_51_a lab=rf1_50}
C {lab_pin.sym} 8000 1930 0 1 {name=l_RF1_51_b lab=rf1_51}
C {sg13g2_pr/rppd.sym} 8160 1900 0 0 {name=RF1_52 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8160 1870 0 1 {name=l_RF1_52_a lab=rf1_51}
C {lab_pin.sym} 8160 1930 0 1 {name=l_RF1_52_b lab=rf1_52}
C {sg13g2_pr/rppd.sym} 8320 1900 0 0 {name=RF1_53 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8320 1870 0 1 {name=l_RF1_53_a lab=rf1_52}
C {lab_pin.sym} 8320 1930 0 1 {name=l_RF1_53_b lab=inn}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=RF2_1 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2070 0 1 {name=l_RF2_1_a lab=outn}
C {lab_pin.sym} 0 2130 0 1 {name=l_RF2_1_b lab=rf2_1}
T {Rf, 53 units, as RF1} 40 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 160 2100 0 0 {name=RF2_2 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 2070 0 1 {name=l_RF2_2_a lab=rf2_1}
C {lab_pin.sym} 160 2130 0 1 {name=l_RF2_2_b lab=rf2_2}
C {sg13g2_pr/rppd.sym} 320 2100 0 0 {name=RF2_3 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2070 0 1 {name=l_RF2_3_a lab=rf2_2}
C {lab_pin.sym} 320 2130 0 1 {name=l_RF2_3_b lab=rf2_3}
C {sg13g2_pr/rppd.sym} 480 2100 0 0 {name=RF2_4 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 2070 0 1 {name=l_RF2_4_a lab=rf2_3}
C {lab_pin.sym} 480 2130 0 1 {name=l_RF2_4_b lab=rf2_4}
C {sg13g2_pr/rppd.sym} 640 2100 0 0 {name=RF2_5 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 2070 0 1 {name=l_RF2_5_a lab=rf2_4}
C {lab_pin.sym} 640 2130 0 1 {name=l_RF2_5_b lab=rf2_5}
C {sg13g2_pr/rppd.sym} 800 2100 0 0 {name=RF2_6 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2070 0 1 {name=l_RF2_6_a lab=rf2_5}
C {lab_pin.sym} 800 2130 0 1 {name=l_RF2_6_b lab=rf2_6}
C {sg13g2_pr/rppd.sym} 960 2100 0 0 {name=RF2_7 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2070 0 1 {name=l_RF2_7_a lab=rf2_6}
C {lab_pin.sym} 960 2130 0 1 {name=l_RF2_7_b lab=rf2_7}
C {sg13g2_pr/rppd.sym} 1120 2100 0 0 {name=RF2_8 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 2070 0 1 {name=l_RF2_8_a lab=rf2_7}
C {lab_pin.sym} 1120 2130 0 1 {name=l_RF2_8_b lab=rf2_8}
C {sg13g2_pr/rppd.sym} 1280 2100 0 0 {name=RF2_9 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 2070 0 1 {name=l_RF2_9_a lab=rf2_8}
C {lab_pin.sym} 1280 2130 0 1 {name=l_RF2_9_b lab=rf2_9}
C {sg13g2_pr/rppd.sym} 1440 2100 0 0 {name=RF2_10 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 2070 0 1 {name=l_RF2_10_a lab=rf2_9}
C {lab_pin.sym} 1440 2130 0 1 {name=l_RF2_10_b lab=rf2_10}
C {sg13g2_pr/rppd.sym} 1600 2100 0 0 {name=RF2_11 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2070 0 1 {name=l_RF2_11_a lab=rf2_10}
C {lab_pin.sym} 1600 2130 0 1 {name=l_RF2_11_b lab=rf2_11}
C {sg13g2_pr/rppd.sym} 1760 2100 0 0 {name=RF2_12 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 2070 0 1 {name=l_RF2_12_a lab=rf2_11}
C {lab_pin.sym} 1760 2130 0 1 {name=l_RF2_12_b lab=rf2_12}
C {sg13g2_pr/rppd.sym} 1920 2100 0 0 {name=RF2_13 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 2070 0 1 {name=l_RF2_13_a lab=rf2_12}
C {lab_pin.sym} 1920 2130 0 1 {name=l_RF2_13_b lab=rf2_13}
C {sg13g2_pr/rppd.sym} 2080 2100 0 0 {name=RF2_14 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 2070 0 1 {name=l_RF2_14_a lab=rf2_13}
C {lab_pin.sym} 2080 2130 0 1 {name=l_RF2_14_b lab=rf2_14}
C {sg13g2_pr/rppd.sym} 2240 2100 0 0 {name=RF2_15 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 2070 0 1 {name=l_RF2_15_a lab=rf2_14}
C {lab_pin.sym} 2240 2130 0 1 {name=l_RF2_15_b lab=rf2_15}
C {sg13g2_pr/rppd.sym} 2400 2100 0 0 {name=RF2_16 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 2070 0 1 {name=l_RF2_16_a lab=rf2_15}
C {lab_pin.sym} 2400 2130 0 1 {name=l_RF2_16_b lab=rf2_16}
C {sg13g2_pr/rppd.sym} 2560 2100 0 0 {name=RF2_17 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 2070 0 1 {name=l_RF2_17_a lab=rf2_16}
C {lab_pin.sym} 2560 2130 0 1 {name=l_RF2_17_b lab=rf2_17}
C {sg13g2_pr/rppd.sym} 2720 2100 0 0 {name=RF2_18 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2720 2070 0 1 {name=l_RF2_18_a lab=rf2_17}
C {lab_pin.sym} 2720 2130 0 1 {name=l_RF2_18_b lab=rf2_18}
C {sg13g2_pr/rppd.sym} 2880 2100 0 0 {name=RF2_19 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 2070 0 1 {name=l_RF2_19_a lab=rf2_18}
C {lab_pin.sym} 2880 2130 0 1 {name=l_RF2_19_b lab=rf2_19}
C {sg13g2_pr/rppd.sym} 3040 2100 0 0 {name=RF2_20 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3040 2070 0 1 {name=l_RF2_20_a lab=rf2_19}
C {lab_pin.sym} 3040 2130 0 1 {name=l_RF2_20_b lab=rf2_20}
C {sg13g2_pr/rppd.sym} 3200 2100 0 0 {name=RF2_21 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 2070 0 1 {name=l_RF2_21_a lab=rf2_20}
C {lab_pin.sym} 3200 2130 0 1 {name=l_RF2_21_b lab=rf2_21}
C {sg13g2_pr/rppd.sym} 3360 2100 0 0 {name=RF2_22 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 2070 0 1 {name=l_RF2_22_a lab=rf2_21}
C {lab_pin.sym} 3360 2130 0 1 {name=l_RF2_22_b lab=rf2_22}
C {sg13g2_pr/rppd.sym} 3520 2100 0 0 {name=RF2_23 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 2070 0 1 {name=l_RF2_23_a lab=rf2_22}
C {lab_pin.sym} 3520 2130 0 1 {name=l_RF2_23_b lab=rf2_23}
C {sg13g2_pr/rppd.sym} 3680 2100 0 0 {name=RF2_24 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3680 2070 0 1 {name=l_RF2_24_a lab=rf2_23}
C {lab_pin.sym} 3680 2130 0 1 {name=l_RF2_24_b lab=rf2_24}
C {sg13g2_pr/rppd.sym} 3840 2100 0 0 {name=RF2_25 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3840 2070 0 1 {name=l_RF2_25_a lab=rf2_24}
C {lab_pin.sym} 3840 2130 0 1 {name=l_RF2_25_b lab=rf2_25}
C {sg13g2_pr/rppd.sym} 4000 2100 0 0 {name=RF2_26 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 2070 0 1 {name=l_RF2_26_a lab=rf2_25}
C {lab_pin.sym} 4000 2130 0 1 {name=l_RF2_26_b lab=rf2_26}
C {sg13g2_pr/rppd.sym} 4160 2100 0 0 {name=RF2_27 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4160 2070 0 1 {name=l_RF2_27_a lab=rf2_26}
C {lab_pin.sym} 4160 2130 0 1 {name=l_RF2_27_b lab=rf2_27}
C {sg13g2_pr/rppd.sym} 4320 2100 0 0 {name=RF2_28 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4320 2070 0 1 {name=l_RF2_28_a lab=rf2_27}
C {lab_pin.sym} 4320 2130 0 1 {name=l_RF2_28_b lab=rf2_28}
C {sg13g2_pr/rppd.sym} 4480 2100 0 0 {name=RF2_29 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4480 2070 0 1 {name=l_RF2_29_a lab=rf2_28}
C {lab_pin.sym} 4480 2130 0 1 {name=l_RF2_29_b lab=rf2_29}
C {sg13g2_pr/rppd.sym} 4640 2100 0 0 {name=RF2_30 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4640 2070 0 1 {name=l_RF2_30_a lab=rf2_29}
C {lab_pin.sym} 4640 2130 0 1 {name=l_RF2_30_b lab=rf2_30}
C {sg13g2_pr/rppd.sym} 4800 2100 0 0 {name=RF2_31 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 2070 0 1 {name=l_RF2_31_a lab=rf2_30}
C {lab_pin.sym} 4800 2130 0 1 {name=l_RF2_31_b lab=rf2_31}
C {sg13g2_pr/rppd.sym} 4960 2100 0 0 {name=RF2_32 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4960 2070 0 1 {name=l_RF2_32_a lab=rf2_31}
C {lab_pin.sym} 4960 2130 0 1 {name=l_RF2_32_b lab=rf2_32}
C {sg13g2_pr/rppd.sym} 5120 2100 0 0 {name=RF2_33 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5120 2070 0 1 {name=l_RF2_33_a lab=rf2_32}
C {lab_pin.sym} 5120 2130 0 1 {name=l_RF2_33_b lab=rf2_33}
C {sg13g2_pr/rppd.sym} 5280 2100 0 0 {name=RF2_34 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5280 2070 0 1 {name=l_RF2_34_a lab=rf2_33}
C {lab_pin.sym} 5280 2130 0 1 {name=l_RF2_34_b lab=rf2_34}
C {sg13g2_pr/rppd.sym} 5440 2100 0 0 {name=RF2_35 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5440 2070 0 1 {name=l_RF2_35_a lab=rf2_34}
C {lab_pin.sym} 5440 2130 0 1 {name=l_RF2_35_b lab=rf2_35}
C {sg13g2_pr/rppd.sym} 5600 2100 0 0 {name=RF2_36 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 2070 0 1 {name=l_RF2_36_a lab=rf2_35}
C {lab_pin.sym} 5600 2130 0 1 {name=l_RF2_36_b lab=rf2_36}
C {sg13g2_pr/rppd.sym} 5760 2100 0 0 {name=RF2_37 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5760 2070 0 1 {name=l_RF2_37_a lab=rf2_36}
C {lab_pin.sym} 5760 2130 0 1 {name=l_RF2_37_b lab=rf2_37}
C {sg13g2_pr/rppd.sym} 5920 2100 0 0 {name=RF2_38 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5920 2070 0 1 {name=l_RF2_38_a lab=rf2_37}
C {lab_pin.sym} 5920 2130 0 1 {name=l_RF2_38_b lab=rf2_38}
C {sg13g2_pr/rppd.sym} 6080 2100 0 0 {name=RF2_39 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6080 2070 0 1 {name=l_RF2_39_a lab=rf2_38}
C {lab_pin.sym} 6080 2130 0 1 {name=l_RF2_39_b lab=rf2_39}
C {sg13g2_pr/rppd.sym} 6240 2100 0 0 {name=RF2_40 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6240 2070 0 1 {name=l_RF2_40_a lab=rf2_39}
C {lab_pin.sym} 6240 2130 0 1 {name=l_RF2_40_b lab=rf2_40}
C {sg13g2_pr/rppd.sym} 6400 2100 0 0 {name=RF2_41 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6400 2070 0 1 {name=l_RF2_41_a lab=rf2_40}
C {lab_pin.sym} 6400 2130 0 1 {name=l_RF2_41_b lab=rf2_41}
C {sg13g2_pr/rppd.sym} 6560 2100 0 0 {name=RF2_42 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6560 2070 0 1 {name=l_RF2_42_a lab=rf2_41}
C {lab_pin.sym} 6560 2130 0 1 {name=l_RF2_42_b lab=rf2_42}
C {sg13g2_pr/rppd.sym} 6720 2100 0 0 {name=RF2_43 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6720 2070 0 1 {name=l_RF2_43_a lab=rf2_42}
C {lab_pin.sym} 6720 2130 0 1 {name=l_RF2_43_b lab=rf2_43}
C {sg13g2_pr/rppd.sym} 6880 2100 0 0 {name=RF2_44 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6880 2070 0 1 {name=l_RF2_44_a lab=rf2_43}
C {lab_pin.sym} 6880 2130 0 1 {name=l_RF2_44_b lab=rf2_44}
C {sg13g2_pr/rppd.sym} 7040 2100 0 0 {name=RF2_45 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7040 2070 0 1 {name=l_RF2_45_a lab=rf2_44}
C {lab_pin.sym} 7040 2130 0 1 {name=l_RF2_45_b lab=rf2_45}
C {sg13g2_pr/rppd.sym} 7200 2100 0 0 {name=RF2_46 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7200 2070 0 1 {name=l_RF2_46_a lab=rf2_45}
C {lab_pin.sym} 7200 2130 0 1 {name=l_RF2_46_b lab=rf2_46}
C {sg13g2_pr/rppd.sym} 7360 2100 0 0 {name=RF2_47 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7360 2070 0 1 {name=l_RF2_47_a lab=rf2_46}
C {lab_pin.sym} 7360 2130 0 1 {name=l_RF2_47_b lab=rf2_47}
C {sg13g2_pr/rppd.sym} 7520 2100 0 0 {name=RF2_48 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7520 2070 0 1 {name=l_RF2_48_a lab=rf2_47}
C {lab_pin.sym} 7520 2130 0 1 {name=l_RF2_48_b lab=rf2_48}
C {sg13g2_pr/rppd.sym} 7680 2100 0 0 {name=RF2_49 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7680 2070 0 1 {name=l_RF2_49_a lab=rf2_48}
C {lab_pin.sym} 7680 2130 0 1 {name=l_RF2_49_b lab=rf2_49}
C {sg13g2_pr/rppd.sym} 7840 2100 0 0 {name=RF2_50 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7840 2070 0 1 {name=l_RF2_50_a lab=rf2_49}
C {lab_pin.sym} 7840 2130 0 1 {name=l_RF2_50_b lab=rf2_50}
C {sg13g2_pr/rppd.sym} 8000 2100 0 0 {name=RF2_51 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8000 2070 0 1 {name=l_RF2_51_a lab=rf2_50}
C {lab_pin.sym} 8000 2130 0 1 {name=l_RF2_51_b lab=rf2_51}
C {sg13g2_pr/rppd.sym} 8160 2100 0 0 {name=RF2_52 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8160 2070 0 1 {name=l_RF2_52_a lab=rf2_51}
C {lab_pin.sym} 8160 2130 0 1 {name=l_RF2_52_b lab=rf2_52}
C {sg13g2_pr/rppd.sym} 8320 2100 0 0 {name=RF2_53 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8320 2070 0 1 {name=l_RF2_53_a lab=rf2_52}
C {lab_pin.sym} 8320 2130 0 1 {name=l_RF2_53_b lab=inp}
