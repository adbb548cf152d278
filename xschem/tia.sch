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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=tail}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=dp}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=tail}
T {input pair, W/L=1 holds it in moderate inversion (gm/Id near 8 /V), which raises the slew for a given UGB over a wide pair} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 260 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 340 290 0 1 {name=l31 lab=dn}
C {lab_pin.sym} 340 260 0 1 {name=l32 lab=tail}
T {input pair, as M1} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 260 0 0 {name=MD1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l33 lab=dp}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=dp}
C {lab_pin.sym} 660 290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 660 260 0 1 {name=l36 lab=vss}
T {diode load, 0.75 uA of pair plus 0.25 uA of CMFB} 680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 260 0 0 {name=MD2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l37 lab=dn}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=dn}
C {lab_pin.sym} 980 290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 980 260 0 1 {name=l40 lab=vss}
T {diode load, as MD1} 1000 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 260 0 0 {name=MN1A l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l41 lab=firstp}
C {lab_pin.sym} 1260 260 0 0 {name=l42 lab=dp}
C {lab_pin.sym} 1300 290 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1300 260 0 1 {name=l44 lab=vss}
T {mirror unit 1 of B = 2, drain at one Vgs of M5 as the diode is} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 260 0 0 {name=MN1B l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l45 lab=firstp}
C {lab_pin.sym} 1580 260 0 0 {name=l46 lab=dp}
C {lab_pin.sym} 1620 290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1620 260 0 1 {name=l48 lab=vss}
T {mirror unit 2 of 2. B = 2 doubles the pair's gm into firstp for 1 uA, so Cc stays well above the node's own capacitance. B = 3 would pass the 14 uA budget} 1640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 260 0 0 {name=MN2A l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 230 0 1 {name=l49 lab=firstn}
C {lab_pin.sym} 1900 260 0 0 {name=l50 lab=dn}
C {lab_pin.sym} 1940 290 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1940 260 0 1 {name=l52 lab=vss}
T {mirror unit 1 of 2} 1960 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 260 0 0 {name=MN2B l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 230 0 1 {name=l53 lab=firstn}
C {lab_pin.sym} 2220 260 0 0 {name=l54 lab=dn}
C {lab_pin.sym} 2260 290 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2260 260 0 1 {name=l56 lab=vss}
T {mirror unit 2 of 2} 2280 300 0 0 0.2 0.2 {}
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
C {sg13g2_pr/rppd.sym} 2560 520 0 0 {name=RZ1 w=0.5e-6 l=330e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 490 0 1 {name=l93 lab=millerp}
C {lab_pin.sym} 2560 550 0 1 {name=l94 lab=firstp}
T {168 kOhm nulling, about five times 1/gm of M5, puts the zero near 6 MHz in the left half plane} 2600 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2880 520 0 0 {name=RZ2 w=0.5e-6 l=330e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 490 0 1 {name=l95 lab=millern}
C {lab_pin.sym} 2880 550 0 1 {name=l96 lab=firstn}
T {168 kOhm nulling, as RZ1} 2920 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 520 0 0 {name=CC1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 490 0 1 {name=l97 lab=millerp}
C {lab_pin.sym} 3200 550 0 1 {name=l98 lab=outp}
T {Miller 0.20 pF, loop crossover near 5 MHz at tt} 3240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3520 520 0 0 {name=CC2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3520 490 0 1 {name=l99 lab=millern}
C {lab_pin.sym} 3520 550 0 1 {name=l100 lab=outn}
T {Miller 0.20 pF} 3560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=RF1 w=0.5e-6 l=1304e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 1 {name=l101 lab=outp}
C {lab_pin.sym} 0 810 0 1 {name=l102 lab=inn}
T {Rf 0.66 MOhm centres code 16 on 400 /V at tt with the drawn core, 0.5 um wide for about 60 fF an end} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 780 0 0 {name=RF2 w=0.5e-6 l=1304e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 750 0 1 {name=l103 lab=outn}
C {lab_pin.sym} 320 810 0 1 {name=l104 lab=inp}
T {Rf 0.66 MOhm} 360 820 0 0 0.2 0.2 {}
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
T {2 MOhm CM sense, linear at any swing and 0.55 uA of load at 1.1 V} 40 1080 0 0 0.2 0.2 {}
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
T {1 MOhm and CV, 160 kHz low-pass, so the sense pair's common source does not kick the vref pin at each chopping edge} 2920 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 1040 0 0 {name=CV model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 1010 0 1 {name=l139 lab=vrefq}
C {lab_pin.sym} 3200 1070 0 1 {name=l140 lab=vss}
T {1 pF} 3240 1080 0 0 0.2 0.2 {}
C {capa.sym} 0 1300 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1270 0 1 {name=l141 lab=firstp}
C {lab_pin.sym} 0 1330 0 1 {name=l142 lab=vss}
T {wire load estimate} 40 1340 0 0 0.2 0.2 {}
C {capa.sym} 320 1300 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 1270 0 1 {name=l143 lab=firstn}
C {lab_pin.sym} 320 1330 0 1 {name=l144 lab=vss}
T {wire load estimate} 360 1340 0 0 0.2 0.2 {}
C {capa.sym} 640 1300 0 0 {name=CW3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 1270 0 1 {name=l145 lab=dp}
C {lab_pin.sym} 640 1330 0 1 {name=l146 lab=vss}
T {wire load estimate} 680 1340 0 0 0.2 0.2 {}
C {capa.sym} 960 1300 0 0 {name=CW4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 1270 0 1 {name=l147 lab=dn}
C {lab_pin.sym} 960 1330 0 1 {name=l148 lab=vss}
T {wire load estimate} 1000 1340 0 0 0.2 0.2 {}
C {capa.sym} 1280 1300 0 0 {name=CW5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 1270 0 1 {name=l149 lab=tail}
C {lab_pin.sym} 1280 1330 0 1 {name=l150 lab=vss}
T {wire load estimate} 1320 1340 0 0 0.2 0.2 {}
C {capa.sym} 1600 1300 0 0 {name=CW6 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 1270 0 1 {name=l151 lab=outp}
C {lab_pin.sym} 1600 1330 0 1 {name=l152 lab=vss}
T {wire load estimate} 1640 1340 0 0 0.2 0.2 {}
C {capa.sym} 1920 1300 0 0 {name=CW7 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1920 1270 0 1 {name=l153 lab=outn}
C {lab_pin.sym} 1920 1330 0 1 {name=l154 lab=vss}
T {wire load estimate} 1960 1340 0 0 0.2 0.2 {}
C {capa.sym} 2240 1300 0 0 {name=CW8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2240 1270 0 1 {name=l155 lab=inp}
C {lab_pin.sym} 2240 1330 0 1 {name=l156 lab=vss}
T {wire load estimate} 2280 1340 0 0 0.2 0.2 {}
C {capa.sym} 2560 1300 0 0 {name=CW9 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2560 1270 0 1 {name=l157 lab=inn}
C {lab_pin.sym} 2560 1330 0 1 {name=l158 lab=vss}
T {wire load estimate} 2600 1340 0 0 0.2 0.2 {}
C {capa.sym} 2880 1300 0 0 {name=CW10 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2880 1270 0 1 {name=l159 lab=pushp}
C {lab_pin.sym} 2880 1330 0 1 {name=l160 lab=vss}
T {wire load estimate} 2920 1340 0 0 0.2 0.2 {}
C {capa.sym} 3200 1300 0 0 {name=CW11 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3200 1270 0 1 {name=l161 lab=pushn}
C {lab_pin.sym} 3200 1330 0 1 {name=l162 lab=vss}
T {wire load estimate} 3240 1340 0 0 0.2 0.2 {}
C {capa.sym} 3520 1300 0 0 {name=CW12 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3520 1270 0 1 {name=l163 lab=cm}
C {lab_pin.sym} 3520 1330 0 1 {name=l164 lab=vss}
T {wire load estimate} 3560 1340 0 0 0.2 0.2 {}
C {capa.sym} 3840 1300 0 0 {name=CW13 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3840 1270 0 1 {name=l165 lab=cmtail}
C {lab_pin.sym} 3840 1330 0 1 {name=l166 lab=vss}
T {wire load estimate} 3880 1340 0 0 0.2 0.2 {}
C {capa.sym} 4160 1300 0 0 {name=CW14 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4160 1270 0 1 {name=l167 lab=cmdummy}
C {lab_pin.sym} 4160 1330 0 1 {name=l168 lab=vss}
T {wire load estimate} 4200 1340 0 0 0.2 0.2 {}
C {capa.sym} 4480 1300 0 0 {name=CW15 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4480 1270 0 1 {name=l169 lab=millerp}
C {lab_pin.sym} 4480 1330 0 1 {name=l170 lab=vss}
T {wire load estimate} 4520 1340 0 0 0.2 0.2 {}
C {capa.sym} 4800 1300 0 0 {name=CW16 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4800 1270 0 1 {name=l171 lab=millern}
C {lab_pin.sym} 4800 1330 0 1 {name=l172 lab=vss}
T {wire load estimate} 4840 1340 0 0 0.2 0.2 {}
C {capa.sym} 5120 1300 0 0 {name=CW17 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5120 1270 0 1 {name=l173 lab=pbias}
C {lab_pin.sym} 5120 1330 0 1 {name=l174 lab=vss}
T {wire load estimate} 5160 1340 0 0 0.2 0.2 {}
C {capa.sym} 5440 1300 0 0 {name=CW18 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5440 1270 0 1 {name=l175 lab=vrefq}
C {lab_pin.sym} 5440 1330 0 1 {name=l176 lab=vss}
T {wire load estimate} 5480 1340 0 0 0.2 0.2 {}
