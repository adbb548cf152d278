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
C {iopin.sym} -400 -440 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vref}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=vrefq}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vcm}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=ibias}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=en}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=enb}
C {iopin.sym} -400 -120 0 0 {name=p13 lab=c1}
C {iopin.sym} -400 -80 0 0 {name=p14 lab=c1b}
C {iopin.sym} -400 -40 0 0 {name=p15 lab=c2}
C {iopin.sym} -400 0 0 0 {name=p16 lab=c2b}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {ibias diode, 0.5 uA drawn out through MEN} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MEN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {enable switch in the bias input} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=MPOFF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {turns every PMOS mirror off with en low} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MPN l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vbnc}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {0.5 uA copy into the NMOS bias stack} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=RN w=0.5e-6 l=962e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l17 lab=vbnc}
C {lab_pin.sym} 1280 30 0 0 {name=l18 lab=vbn}
T {0.49 MOhm lifts the cascode gate 0.25 V above vbn, the sinks' Vds} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MNB l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 1580 0 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 1620 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l22 lab=vss}
T {NMOS bias diode, unit of 0.5 uA} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=MNOFF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} 1900 0 0 0 {name=l24 lab=enb}
C {lab_pin.sym} 1940 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=l26 lab=vss}
T {holds the NMOS mirrors off with en low} 1960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 0 0 0 {name=MNOFFC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l27 lab=vbnc}
C {lab_pin.sym} 2220 0 0 0 {name=l28 lab=enb}
C {lab_pin.sym} 2260 30 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 2260 0 0 0 {name=l30 lab=vss}
T {holds the NMOS cascodes off with en low} 2280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MPOFFA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l32 lab=en}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=vba}
C {lab_pin.sym} 20 260 0 0 {name=l34 lab=vdd}
T {holds the PMOS cascodes off with en low} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 260 0 0 {name=MPOFFC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 300 260 0 0 {name=l36 lab=en}
C {lab_pin.sym} 340 290 0 0 {name=l37 lab=vbpc}
C {lab_pin.sym} 340 260 0 0 {name=l38 lab=vdd}
T {holds the PMOS cascodes off with en low} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=RV w=0.5e-6 l=1969e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 230 0 0 {name=l39 lab=vref}
C {lab_pin.sym} 640 290 0 0 {name=l40 lab=vrefq}
T {1 MOhm and 1 pF keep the edges' kicks off the vref pin} 680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 260 0 0 {name=CV model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 230 0 0 {name=l41 lab=vrefq}
C {lab_pin.sym} 960 290 0 0 {name=l42 lab=vss}
T {1 pF} 1000 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 260 0 0 {name=MT l=4u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 1260 260 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 1300 290 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1300 260 0 0 {name=l46 lab=vss}
T {tail 1.5 uA, three units, under the 1.75 uA of each top source, so a full input step never leaves a fold node without current through its cascode} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 260 0 0 {name=M1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l47 lab=fn}
C {lab_pin.sym} 1580 260 0 0 {name=l48 lab=gp}
C {lab_pin.sym} 1620 290 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 1620 260 0 0 {name=l50 lab=vss}
T {input pair, W/L = 10 keeps 1 uA in weak inversion for gm near 20 uS} 1640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 260 0 0 {name=M2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 230 0 0 {name=l51 lab=fp}
C {lab_pin.sym} 1900 260 0 0 {name=l52 lab=gn}
C {lab_pin.sym} 1940 290 0 0 {name=l53 lab=tail}
C {lab_pin.sym} 1940 260 0 0 {name=l54 lab=vss}
T {input pair, as M1} 1960 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 260 0 0 {name=MCPA l=13.7u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2220 260 0 0 {name=l56 lab=outp}
C {lab_pin.sym} 2260 290 0 0 {name=l57 lab=tp}
C {lab_pin.sym} 2260 260 0 0 {name=l58 lab=vdd}
T {CMFB triode source, gate on one output after the chopper, 3.5 times the replica} 2280 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MCPB l=13.7u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l60 lab=outn}
C {lab_pin.sym} 20 550 0 0 {name=l61 lab=tp}
C {lab_pin.sym} 20 520 0 0 {name=l62 lab=vdd}
T {CMFB triode source, gate on the other output; the pair's current follows the output common mode only. The gates sit after the output chopper, so an ichop toggle swaps only the core's small output nodes and not their 0.24 pF} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 520 0 0 {name=MCNA l=13.7u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 300 520 0 0 {name=l64 lab=outp}
C {lab_pin.sym} 340 550 0 0 {name=l65 lab=tn}
C {lab_pin.sym} 340 520 0 0 {name=l66 lab=vdd}
T {CMFB triode source} 360 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 520 0 0 {name=MCNB l=13.7u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 620 520 0 0 {name=l68 lab=outn}
C {lab_pin.sym} 660 550 0 0 {name=l69 lab=tn}
C {lab_pin.sym} 660 520 0 0 {name=l70 lab=vdd}
T {CMFB triode source} 680 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 520 0 0 {name=MAP l=1u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l71 lab=tp}
C {lab_pin.sym} 940 520 0 0 {name=l72 lab=vba}
C {lab_pin.sym} 980 550 0 0 {name=l73 lab=fp}
C {lab_pin.sym} 980 520 0 0 {name=l74 lab=vdd}
T {cascode on the triode sources, 1.75 uA; keeps the fold node at high impedance} 1000 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 520 0 0 {name=MAN l=1u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l75 lab=tn}
C {lab_pin.sym} 1260 520 0 0 {name=l76 lab=vba}
C {lab_pin.sym} 1300 550 0 0 {name=l77 lab=fn}
C {lab_pin.sym} 1300 520 0 0 {name=l78 lab=vdd}
T {as MAP} 1320 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 520 0 0 {name=MBP l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l79 lab=fp}
C {lab_pin.sym} 1580 520 0 0 {name=l80 lab=vbpc}
C {lab_pin.sym} 1620 550 0 0 {name=l81 lab=ocp}
C {lab_pin.sym} 1620 520 0 0 {name=l82 lab=vdd}
T {output cascode, 1 uA} 1640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 520 0 0 {name=MBN l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 490 0 0 {name=l83 lab=fn}
C {lab_pin.sym} 1900 520 0 0 {name=l84 lab=vbpc}
C {lab_pin.sym} 1940 550 0 0 {name=l85 lab=ocn}
C {lab_pin.sym} 1940 520 0 0 {name=l86 lab=vdd}
T {output cascode} 1960 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 520 0 0 {name=MSCP l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 490 0 0 {name=l87 lab=ocp}
C {lab_pin.sym} 2220 520 0 0 {name=l88 lab=vbnc}
C {lab_pin.sym} 2260 550 0 0 {name=l89 lab=sp}
C {lab_pin.sym} 2260 520 0 0 {name=l90 lab=vss}
T {output sink cascode} 2280 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MSCN l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l91 lab=ocn}
C {lab_pin.sym} -20 780 0 0 {name=l92 lab=vbnc}
C {lab_pin.sym} 20 810 0 0 {name=l93 lab=sn}
C {lab_pin.sym} 20 780 0 0 {name=l94 lab=vss}
T {output sink cascode} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 780 0 0 {name=MSP l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l95 lab=sp}
C {lab_pin.sym} 300 780 0 0 {name=l96 lab=vbn}
C {lab_pin.sym} 340 810 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 340 780 0 0 {name=l98 lab=vss}
T {output sink 1 uA, two units} 360 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 780 0 0 {name=MSN l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l99 lab=sn}
C {lab_pin.sym} 620 780 0 0 {name=l100 lab=vbn}
C {lab_pin.sym} 660 810 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 660 780 0 0 {name=l102 lab=vss}
T {output sink} 680 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 780 0 0 {name=MRA l=48u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 940 780 0 0 {name=l104 lab=vrefq}
C {lab_pin.sym} 980 810 0 0 {name=l105 lab=tr}
C {lab_pin.sym} 980 780 0 0 {name=l106 lab=vdd}
T {replica triode source at the reference common mode, 3.5 times MCPA by length} 1000 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 780 0 0 {name=MRB l=48u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1260 780 0 0 {name=l108 lab=vrefq}
C {lab_pin.sym} 1300 810 0 0 {name=l109 lab=tr}
C {lab_pin.sym} 1300 780 0 0 {name=l110 lab=vdd}
T {replica triode source} 1320 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 780 0 0 {name=MRD l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l111 lab=tr}
C {lab_pin.sym} 1580 780 0 0 {name=l112 lab=vba}
C {lab_pin.sym} 1620 810 0 0 {name=l113 lab=vba}
C {lab_pin.sym} 1620 780 0 0 {name=l114 lab=vdd}
T {cascode diode at MAP's density, sets the triode Vsd} 1640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 780 0 0 {name=RP w=0.5e-6 l=1924e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 750 0 0 {name=l115 lab=vba}
C {lab_pin.sym} 1920 810 0 0 {name=l116 lab=vbpc}
T {0.98 MOhm gives MAP about 0.3 V of Vsd, so its Vsg matches MRD} 1960 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 780 0 0 {name=MRC l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 750 0 0 {name=l117 lab=vbpc}
C {lab_pin.sym} 2220 780 0 0 {name=l118 lab=vbnc}
C {lab_pin.sym} 2260 810 0 0 {name=l119 lab=sr}
C {lab_pin.sym} 2260 780 0 0 {name=l120 lab=vss}
T {replica sink cascode} 2280 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MRS l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l121 lab=sr}
C {lab_pin.sym} -20 1040 0 0 {name=l122 lab=vbn}
C {lab_pin.sym} 20 1070 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l124 lab=vss}
T {replica sink 0.5 uA} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1040 0 0 {name=MVT l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1010 0 0 {name=l125 lab=tv}
C {lab_pin.sym} 300 1040 0 0 {name=l126 lab=vbn}
C {lab_pin.sym} 340 1070 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 340 1040 0 0 {name=l128 lab=vss}
T {buffer tail 0.25 uA} 360 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1040 0 0 {name=MV1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1010 0 0 {name=l129 lab=dv}
C {lab_pin.sym} 620 1040 0 0 {name=l130 lab=vrefq}
C {lab_pin.sym} 660 1070 0 0 {name=l131 lab=tv}
C {lab_pin.sym} 660 1040 0 0 {name=l132 lab=vss}
T {vcm follower pair} 680 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1040 0 0 {name=MV2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 0 {name=l133 lab=vcm}
C {lab_pin.sym} 940 1040 0 0 {name=l134 lab=vcm}
C {lab_pin.sym} 980 1070 0 0 {name=l135 lab=tv}
C {lab_pin.sym} 980 1040 0 0 {name=l136 lab=vss}
T {vcm follower pair, gate on the output} 1000 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1040 0 0 {name=MVP1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1260 1040 0 0 {name=l138 lab=dv}
C {lab_pin.sym} 1300 1070 0 0 {name=l139 lab=dv}
C {lab_pin.sym} 1300 1040 0 0 {name=l140 lab=vdd}
T {mirror load} 1320 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1040 0 0 {name=MVP2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1580 1040 0 0 {name=l142 lab=dv}
C {lab_pin.sym} 1620 1070 0 0 {name=l143 lab=vcm}
C {lab_pin.sym} 1620 1040 0 0 {name=l144 lab=vdd}
T {mirror load, output side} 1640 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1040 0 0 {name=MNI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1010 0 0 {name=l145 lab=gp}
C {lab_pin.sym} 1900 1040 0 0 {name=l146 lab=c1}
C {lab_pin.sym} 1940 1070 0 0 {name=l147 lab=inp}
C {lab_pin.sym} 1940 1040 0 0 {name=l148 lab=vss}
T {input chopper, straight, equal NMOS and PMOS gate area so their charge cancels} 1960 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1040 0 0 {name=MPI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1010 0 0 {name=l149 lab=inp}
C {lab_pin.sym} 2220 1040 0 0 {name=l150 lab=c1b}
C {lab_pin.sym} 2260 1070 0 0 {name=l151 lab=gp}
C {lab_pin.sym} 2260 1040 0 0 {name=l152 lab=vdd}
T {straight} 2280 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MNI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l153 lab=gn}
C {lab_pin.sym} -20 1300 0 0 {name=l154 lab=c1}
C {lab_pin.sym} 20 1330 0 0 {name=l155 lab=inn}
C {lab_pin.sym} 20 1300 0 0 {name=l156 lab=vss}
T {straight} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1300 0 0 {name=MPI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 0 {name=l157 lab=inn}
C {lab_pin.sym} 300 1300 0 0 {name=l158 lab=c1b}
C {lab_pin.sym} 340 1330 0 0 {name=l159 lab=gn}
C {lab_pin.sym} 340 1300 0 0 {name=l160 lab=vdd}
T {straight} 360 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1300 0 0 {name=MNI3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 0 {name=l161 lab=gn}
C {lab_pin.sym} 620 1300 0 0 {name=l162 lab=c2}
C {lab_pin.sym} 660 1330 0 0 {name=l163 lab=inp}
C {lab_pin.sym} 660 1300 0 0 {name=l164 lab=vss}
T {crossed} 680 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1300 0 0 {name=MPI3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 0 {name=l165 lab=inp}
C {lab_pin.sym} 940 1300 0 0 {name=l166 lab=c2b}
C {lab_pin.sym} 980 1330 0 0 {name=l167 lab=gn}
C {lab_pin.sym} 980 1300 0 0 {name=l168 lab=vdd}
T {crossed} 1000 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1300 0 0 {name=MNI4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 0 {name=l169 lab=gp}
C {lab_pin.sym} 1260 1300 0 0 {name=l170 lab=c2}
C {lab_pin.sym} 1300 1330 0 0 {name=l171 lab=inn}
C {lab_pin.sym} 1300 1300 0 0 {name=l172 lab=vss}
T {crossed} 1320 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1300 0 0 {name=MPI4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l173 lab=inn}
C {lab_pin.sym} 1580 1300 0 0 {name=l174 lab=c2b}
C {lab_pin.sym} 1620 1330 0 0 {name=l175 lab=gp}
C {lab_pin.sym} 1620 1300 0 0 {name=l176 lab=vdd}
T {crossed} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1820 0 0 {name=MNO1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1790 0 0 {name=l241 lab=outp}
C {lab_pin.sym} 1900 1820 0 0 {name=l242 lab=c1}
C {lab_pin.sym} 1940 1850 0 0 {name=l243 lab=ocp}
C {lab_pin.sym} 1940 1820 0 0 {name=l244 lab=vss}
T {output chopper, straight, equal NMOS and PMOS gate area so their charge cancels} 1960 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1820 0 0 {name=MPO1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1790 0 0 {name=l245 lab=ocp}
C {lab_pin.sym} 2220 1820 0 0 {name=l246 lab=c1b}
C {lab_pin.sym} 2260 1850 0 0 {name=l247 lab=outp}
C {lab_pin.sym} 2260 1820 0 0 {name=l248 lab=vdd}
T {straight} 2280 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2080 0 0 {name=MNO2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l249 lab=outn}
C {lab_pin.sym} -20 2080 0 0 {name=l250 lab=c1}
C {lab_pin.sym} 20 2110 0 0 {name=l251 lab=ocn}
C {lab_pin.sym} 20 2080 0 0 {name=l252 lab=vss}
T {straight} 40 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 2080 0 0 {name=MPO2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2050 0 0 {name=l253 lab=ocn}
C {lab_pin.sym} 300 2080 0 0 {name=l254 lab=c1b}
C {lab_pin.sym} 340 2110 0 0 {name=l255 lab=outn}
C {lab_pin.sym} 340 2080 0 0 {name=l256 lab=vdd}
T {straight} 360 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2080 0 0 {name=MNO3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2050 0 0 {name=l257 lab=outn}
C {lab_pin.sym} 620 2080 0 0 {name=l258 lab=c2}
C {lab_pin.sym} 660 2110 0 0 {name=l259 lab=ocp}
C {lab_pin.sym} 660 2080 0 0 {name=l260 lab=vss}
T {crossed} 680 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2080 0 0 {name=MPO3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2050 0 0 {name=l261 lab=ocp}
C {lab_pin.sym} 940 2080 0 0 {name=l262 lab=c2b}
C {lab_pin.sym} 980 2110 0 0 {name=l263 lab=outn}
C {lab_pin.sym} 980 2080 0 0 {name=l264 lab=vdd}
T {crossed} 1000 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 2080 0 0 {name=MNO4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2050 0 0 {name=l265 lab=outp}
C {lab_pin.sym} 1260 2080 0 0 {name=l266 lab=c2}
C {lab_pin.sym} 1300 2110 0 0 {name=l267 lab=ocn}
C {lab_pin.sym} 1300 2080 0 0 {name=l268 lab=vss}
T {crossed} 1320 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2080 0 0 {name=MPO4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2050 0 0 {name=l269 lab=ocn}
C {lab_pin.sym} 1580 2080 0 0 {name=l270 lab=c2b}
C {lab_pin.sym} 1620 2110 0 0 {name=l271 lab=outp}
C {lab_pin.sym} 1620 2080 0 0 {name=l272 lab=vdd}
T {crossed} 1640 2120 0 0 0.2 0.2 {}
C {capa.sym} 1920 2600 0 0 {name=CW1 value=3f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1920 2570 0 0 {name=l337 lab=fp}
C {lab_pin.sym} 1920 2630 0 0 {name=l338 lab=vss}
T {wire load estimate} 1960 2640 0 0 0.2 0.2 {}
C {capa.sym} 2240 2600 0 0 {name=CW2 value=3f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2240 2570 0 0 {name=l339 lab=fn}
C {lab_pin.sym} 2240 2630 0 0 {name=l340 lab=vss}
T {wire load estimate} 2280 2640 0 0 0.2 0.2 {}
C {capa.sym} 0 2860 0 0 {name=CW3 value=5f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2830 0 0 {name=l341 lab=ocp}
C {lab_pin.sym} 0 2890 0 0 {name=l342 lab=vss}
T {wire load estimate} 40 2900 0 0 0.2 0.2 {}
C {capa.sym} 320 2860 0 0 {name=CW4 value=5f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 2830 0 0 {name=l343 lab=ocn}
C {lab_pin.sym} 320 2890 0 0 {name=l344 lab=vss}
T {wire load estimate} 360 2900 0 0 0.2 0.2 {}
C {capa.sym} 640 2860 0 0 {name=CW5 value=3f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 2830 0 0 {name=l345 lab=gp}
C {lab_pin.sym} 640 2890 0 0 {name=l346 lab=vss}
T {wire load estimate} 680 2900 0 0 0.2 0.2 {}
C {capa.sym} 960 2860 0 0 {name=CW6 value=3f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 2830 0 0 {name=l347 lab=gn}
C {lab_pin.sym} 960 2890 0 0 {name=l348 lab=vss}
T {wire load estimate} 1000 2900 0 0 0.2 0.2 {}
C {capa.sym} 1280 2860 0 0 {name=CW7 value=3f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 2830 0 0 {name=l349 lab=tail}
C {lab_pin.sym} 1280 2890 0 0 {name=l350 lab=vss}
T {wire load estimate} 1320 2900 0 0 0.2 0.2 {}
C {capa.sym} 1600 2860 0 0 {name=CW8 value=3f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 2830 0 0 {name=l351 lab=tp}
C {lab_pin.sym} 1600 2890 0 0 {name=l352 lab=vss}
T {wire load estimate} 1640 2900 0 0 0.2 0.2 {}
C {capa.sym} 1920 2860 0 0 {name=CW9 value=3f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1920 2830 0 0 {name=l353 lab=tn}
C {lab_pin.sym} 1920 2890 0 0 {name=l354 lab=vss}
T {wire load estimate} 1960 2900 0 0 0.2 0.2 {}
C {capa.sym} 2240 2860 0 0 {name=CW10 value=5f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2240 2830 0 0 {name=l355 lab=vcm}
C {lab_pin.sym} 2240 2890 0 0 {name=l356 lab=vss}
T {wire load estimate} 2280 2900 0 0 0.2 0.2 {}
C {capa.sym} 0 3120 0 0 {name=CW11 value=5f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 3090 0 0 {name=l357 lab=vbn}
C {lab_pin.sym} 0 3150 0 0 {name=l358 lab=vss}
T {wire load estimate} 40 3160 0 0 0.2 0.2 {}
C {capa.sym} 320 3120 0 0 {name=CW12 value=3f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 3090 0 0 {name=l359 lab=vbp}
C {lab_pin.sym} 320 3150 0 0 {name=l360 lab=vss}
T {wire load estimate} 360 3160 0 0 0.2 0.2 {}
