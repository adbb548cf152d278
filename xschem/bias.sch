v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vdig}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vref}
C {iopin.sym} -200 160 0 0 {name=p5 lab=t0}
C {iopin.sym} -200 200 0 0 {name=p6 lab=t1}
C {iopin.sym} -200 240 0 0 {name=p7 lab=t2}
C {iopin.sym} -200 280 0 0 {name=p8 lab=t3}
C {iopin.sym} -200 320 0 0 {name=p9 lab=t4}
C {iopin.sym} -200 360 0 0 {name=p10 lab=ibias_a}
C {iopin.sym} -200 400 0 0 {name=p11 lab=ibias_b}
C {iopin.sym} -200 440 0 0 {name=p12 lab=ib_gmx}
C {iopin.sym} -200 480 0 0 {name=p13 lab=ib_gmy}
C {iopin.sym} -200 520 0 0 {name=p14 lab=ib_tia}
C {iopin.sym} -200 560 0 0 {name=p15 lab=ib_core}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=4u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=vr}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vg}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {Iref 3.2 uA, 8 units of 0.4 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RB w=0.5e-6 l=738.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=vr}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=vss}
T {Rb 375k sets Iref from vref} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CC model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=vg}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=vr}
T {Miller compensation across M1} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=na}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=vr}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=vss}
T {error amp input, weak inversion for tail headroom} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vg}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=vref}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {error amp input, matched to M2} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M4 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l17 lab=na}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=na}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l20 lab=vdd}
T {mirror load, density of a 0.4 uA unit} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l21 lab=vg}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=na}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vdd}
T {mirror load output} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=M6 l=4u w=22u ng=22 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 2080 0 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 2120 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l28 lab=vss}
T {tail 0.4 uA from the trim reference} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M7 l=4u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l29 lab=ib_gmx}
C {lab_pin.sym} -20 260 0 0 {name=l30 lab=vg}
C {lab_pin.sym} 20 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l32 lab=vdd}
T {1.2 uA, 3 units} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 260 0 0 {name=M8 l=4u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l33 lab=ib_gmy}
C {lab_pin.sym} 280 260 0 0 {name=l34 lab=vg}
C {lab_pin.sym} 320 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 320 260 0 0 {name=l36 lab=vdd}
T {1.2 uA, 3 units} 340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 260 0 0 {name=M9 l=4u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l37 lab=ib_tia}
C {lab_pin.sym} 580 260 0 0 {name=l38 lab=vg}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 620 260 0 0 {name=l40 lab=vdd}
T {2.0 uA, 5 units} 640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 260 0 0 {name=M10 l=4u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 0 {name=l41 lab=ib_core}
C {lab_pin.sym} 880 260 0 0 {name=l42 lab=vg}
C {lab_pin.sym} 920 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 920 260 0 0 {name=l44 lab=vdd}
T {1.2 uA, 3 units} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 260 0 0 {name=M11 l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l45 lab=nc}
C {lab_pin.sym} 1180 260 0 0 {name=l46 lab=vg}
C {lab_pin.sym} 1220 230 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1220 260 0 0 {name=l48 lab=vdd}
T {0.8 uA feed of the trim reference, 2 units} 1240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 260 0 0 {name=M12 l=4u w=43.06u ng=43 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l49 lab=nb}
C {lab_pin.sym} 1480 260 0 0 {name=l50 lab=nb}
C {lab_pin.sym} 1520 290 0 0 {name=l51 lab=sr}
C {lab_pin.sym} 1520 260 0 0 {name=l52 lab=vss}
T {trim reference, 43.06 LSB of 18.58 nA} 1540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 260 0 0 {name=M17 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l53 lab=nc}
C {lab_pin.sym} 1780 260 0 0 {name=l54 lab=nc}
C {lab_pin.sym} 1820 290 0 0 {name=l55 lab=nb}
C {lab_pin.sym} 1820 260 0 0 {name=l56 lab=vss}
T {cascode reference, same density as M22A at code 16} 1840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 260 0 0 {name=M13 l=0.45u w=43.06u ng=43 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l57 lab=sr}
C {lab_pin.sym} 2080 260 0 0 {name=l58 lab=vdig}
C {lab_pin.sym} 2120 290 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2120 260 0 0 {name=l60 lab=vss}
T {replica of an on switch at the same density} 2140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=M14 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l61 lab=su}
C {lab_pin.sym} -20 520 0 0 {name=l62 lab=vref}
C {lab_pin.sym} 20 490 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l64 lab=vdd}
T {weak pull-up, gate on vref and L=100u hold it near 0.1 uA} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 520 0 0 {name=M15 l=4u w=40u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l65 lab=su}
C {lab_pin.sym} 280 520 0 0 {name=l66 lab=nb}
C {lab_pin.sym} 320 550 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 320 520 0 0 {name=l68 lab=vss}
T {current detector, outpulls M14 once biased} 340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 520 0 0 {name=M16 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l69 lab=vg}
C {lab_pin.sym} 580 520 0 0 {name=l70 lab=su}
C {lab_pin.sym} 620 550 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 620 520 0 0 {name=l72 lab=vss}
T {start-up pull-down on vg} 640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 520 0 0 {name=M20A l=4u w=70.61u ng=71 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l73 lab=ka}
C {lab_pin.sym} 880 520 0 0 {name=l74 lab=nb}
C {lab_pin.sym} 920 550 0 0 {name=l75 lab=sfa}
C {lab_pin.sym} 920 520 0 0 {name=l76 lab=vss}
T {fixed part 0.82 of Ibias, 70.61 LSB} 940 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=M21A l=0.45u w=70.61u ng=71 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=l77 lab=sfa}
C {lab_pin.sym} 1180 520 0 0 {name=l78 lab=vdig}
C {lab_pin.sym} 1220 550 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1220 520 0 0 {name=l80 lab=vss}
T {always-on switch, same density as the bits} 1240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 520 0 0 {name=M30A l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 0 {name=l81 lab=ka}
C {lab_pin.sym} 1480 520 0 0 {name=l82 lab=nb}
C {lab_pin.sym} 1520 550 0 0 {name=l83 lab=s0a}
C {lab_pin.sym} 1520 520 0 0 {name=l84 lab=vss}
T {bit 0, 1 LSB} 1540 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 520 0 0 {name=M40A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l85 lab=s0a}
C {lab_pin.sym} 1780 520 0 0 {name=l86 lab=t0}
C {lab_pin.sym} 1820 550 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1820 520 0 0 {name=l88 lab=vss}
T {switch of bit 0, width scaled with the weight} 1840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 520 0 0 {name=M31A l=4u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 0 {name=l89 lab=ka}
C {lab_pin.sym} 2080 520 0 0 {name=l90 lab=nb}
C {lab_pin.sym} 2120 550 0 0 {name=l91 lab=s1a}
C {lab_pin.sym} 2120 520 0 0 {name=l92 lab=vss}
T {bit 1, 2 LSB} 2140 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=M41A l=0.45u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l93 lab=s1a}
C {lab_pin.sym} -20 780 0 0 {name=l94 lab=t1}
C {lab_pin.sym} 20 810 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l96 lab=vss}
T {switch of bit 1, width scaled with the weight} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 780 0 0 {name=M32A l=4u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l97 lab=ka}
C {lab_pin.sym} 280 780 0 0 {name=l98 lab=nb}
C {lab_pin.sym} 320 810 0 0 {name=l99 lab=s2a}
C {lab_pin.sym} 320 780 0 0 {name=l100 lab=vss}
T {bit 2, 4 LSB} 340 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 780 0 0 {name=M42A l=0.45u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 0 {name=l101 lab=s2a}
C {lab_pin.sym} 580 780 0 0 {name=l102 lab=t2}
C {lab_pin.sym} 620 810 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 620 780 0 0 {name=l104 lab=vss}
T {switch of bit 2, width scaled with the weight} 640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 780 0 0 {name=M33A l=4u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 0 {name=l105 lab=ka}
C {lab_pin.sym} 880 780 0 0 {name=l106 lab=nb}
C {lab_pin.sym} 920 810 0 0 {name=l107 lab=s3a}
C {lab_pin.sym} 920 780 0 0 {name=l108 lab=vss}
T {bit 3, 8 LSB} 940 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 780 0 0 {name=M43A l=0.45u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l109 lab=s3a}
C {lab_pin.sym} 1180 780 0 0 {name=l110 lab=t3}
C {lab_pin.sym} 1220 810 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 780 0 0 {name=l112 lab=vss}
T {switch of bit 3, width scaled with the weight} 1240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 780 0 0 {name=M34A l=4u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 0 {name=l113 lab=ka}
C {lab_pin.sym} 1480 780 0 0 {name=l114 lab=nb}
C {lab_pin.sym} 1520 810 0 0 {name=l115 lab=s4a}
C {lab_pin.sym} 1520 780 0 0 {name=l116 lab=vss}
T {bit 4, 16 LSB} 1540 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 780 0 0 {name=M44A l=0.45u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 750 0 0 {name=l117 lab=s4a}
C {lab_pin.sym} 1780 780 0 0 {name=l118 lab=t4}
C {lab_pin.sym} 1820 810 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1820 780 0 0 {name=l120 lab=vss}
T {switch of bit 4, width scaled with the weight} 1840 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 780 0 0 {name=M22A l=1u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 0 {name=l121 lab=da}
C {lab_pin.sym} 2080 780 0 0 {name=l122 lab=nc}
C {lab_pin.sym} 2120 810 0 0 {name=l123 lab=ka}
C {lab_pin.sym} 2120 780 0 0 {name=l124 lab=vss}
T {cascode holds the legs at the Vds of M12} 2140 820 0 0 0.2 0.2 {}
C {capa.sym} 0 1040 0 0 {name=Cwka m=1 value=5f}
C {lab_pin.sym} 0 1010 0 0 {name=l125 lab=ka}
C {lab_pin.sym} 0 1070 0 0 {name=l126 lab=vss}
T {wire load estimate} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1040 0 0 {name=M50A l=4u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l127 lab=da}
C {lab_pin.sym} 280 1040 0 0 {name=l128 lab=da}
C {lab_pin.sym} 320 1010 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 320 1040 0 0 {name=l130 lab=vdd}
T {sum of the trim legs} 340 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1040 0 0 {name=M51A l=4u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l131 lab=ibias_a}
C {lab_pin.sym} 580 1040 0 0 {name=l132 lab=da}
C {lab_pin.sym} 620 1010 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 620 1040 0 0 {name=l134 lab=vdd}
T {ibias_a output, matched to M50A} 640 1080 0 0 0.2 0.2 {}
C {capa.sym} 900 1040 0 0 {name=Cwa m=1 value=5f}
C {lab_pin.sym} 900 1010 0 0 {name=l135 lab=da}
C {lab_pin.sym} 900 1070 0 0 {name=l136 lab=vss}
T {wire load estimate} 940 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1040 0 0 {name=M20B l=4u w=70.61u ng=71 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 0 {name=l137 lab=kb}
C {lab_pin.sym} 1180 1040 0 0 {name=l138 lab=nb}
C {lab_pin.sym} 1220 1070 0 0 {name=l139 lab=sfb}
C {lab_pin.sym} 1220 1040 0 0 {name=l140 lab=vss}
T {fixed part 0.82 of Ibias, 70.61 LSB} 1240 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1040 0 0 {name=M21B l=0.45u w=70.61u ng=71 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 0 {name=l141 lab=sfb}
C {lab_pin.sym} 1480 1040 0 0 {name=l142 lab=vdig}
C {lab_pin.sym} 1520 1070 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1520 1040 0 0 {name=l144 lab=vss}
T {always-on switch, same density as the bits} 1540 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1040 0 0 {name=M30B l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1010 0 0 {name=l145 lab=kb}
C {lab_pin.sym} 1780 1040 0 0 {name=l146 lab=nb}
C {lab_pin.sym} 1820 1070 0 0 {name=l147 lab=s0b}
C {lab_pin.sym} 1820 1040 0 0 {name=l148 lab=vss}
T {bit 0, 1 LSB} 1840 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1040 0 0 {name=M40B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 0 {name=l149 lab=s0b}
C {lab_pin.sym} 2080 1040 0 0 {name=l150 lab=t0}
C {lab_pin.sym} 2120 1070 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 2120 1040 0 0 {name=l152 lab=vss}
T {switch of bit 0, width scaled with the weight} 2140 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=M31B l=4u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l153 lab=kb}
C {lab_pin.sym} -20 1300 0 0 {name=l154 lab=nb}
C {lab_pin.sym} 20 1330 0 0 {name=l155 lab=s1b}
C {lab_pin.sym} 20 1300 0 0 {name=l156 lab=vss}
T {bit 1, 2 LSB} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1300 0 0 {name=M41B l=0.45u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l157 lab=s1b}
C {lab_pin.sym} 280 1300 0 0 {name=l158 lab=t1}
C {lab_pin.sym} 320 1330 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 320 1300 0 0 {name=l160 lab=vss}
T {switch of bit 1, width scaled with the weight} 340 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1300 0 0 {name=M32B l=4u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l161 lab=kb}
C {lab_pin.sym} 580 1300 0 0 {name=l162 lab=nb}
C {lab_pin.sym} 620 1330 0 0 {name=l163 lab=s2b}
C {lab_pin.sym} 620 1300 0 0 {name=l164 lab=vss}
T {bit 2, 4 LSB} 640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1300 0 0 {name=M42B l=0.45u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 0 {name=l165 lab=s2b}
C {lab_pin.sym} 880 1300 0 0 {name=l166 lab=t2}
C {lab_pin.sym} 920 1330 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 920 1300 0 0 {name=l168 lab=vss}
T {switch of bit 2, width scaled with the weight} 940 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=M33B l=4u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l169 lab=kb}
C {lab_pin.sym} 1180 1300 0 0 {name=l170 lab=nb}
C {lab_pin.sym} 1220 1330 0 0 {name=l171 lab=s3b}
C {lab_pin.sym} 1220 1300 0 0 {name=l172 lab=vss}
T {bit 3, 8 LSB} 1240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1300 0 0 {name=M43B l=0.45u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 0 {name=l173 lab=s3b}
C {lab_pin.sym} 1480 1300 0 0 {name=l174 lab=t3}
C {lab_pin.sym} 1520 1330 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1520 1300 0 0 {name=l176 lab=vss}
T {switch of bit 3, width scaled with the weight} 1540 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1300 0 0 {name=M34B l=4u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 0 {name=l177 lab=kb}
C {lab_pin.sym} 1780 1300 0 0 {name=l178 lab=nb}
C {lab_pin.sym} 1820 1330 0 0 {name=l179 lab=s4b}
C {lab_pin.sym} 1820 1300 0 0 {name=l180 lab=vss}
T {bit 4, 16 LSB} 1840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1300 0 0 {name=M44B l=0.45u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 0 {name=l181 lab=s4b}
C {lab_pin.sym} 2080 1300 0 0 {name=l182 lab=t4}
C {lab_pin.sym} 2120 1330 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2120 1300 0 0 {name=l184 lab=vss}
T {switch of bit 4, width scaled with the weight} 2140 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=M22B l=1u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l185 lab=db}
C {lab_pin.sym} -20 1560 0 0 {name=l186 lab=nc}
C {lab_pin.sym} 20 1590 0 0 {name=l187 lab=kb}
C {lab_pin.sym} 20 1560 0 0 {name=l188 lab=vss}
T {cascode holds the legs at the Vds of M12} 40 1600 0 0 0.2 0.2 {}
C {capa.sym} 300 1560 0 0 {name=Cwkb m=1 value=5f}
C {lab_pin.sym} 300 1530 0 0 {name=l189 lab=kb}
C {lab_pin.sym} 300 1590 0 0 {name=l190 lab=vss}
T {wire load estimate} 340 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1560 0 0 {name=M50B l=4u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1590 0 0 {name=l191 lab=db}
C {lab_pin.sym} 580 1560 0 0 {name=l192 lab=db}
C {lab_pin.sym} 620 1530 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 620 1560 0 0 {name=l194 lab=vdd}
T {sum of the trim legs} 640 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1560 0 0 {name=M51B l=4u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1590 0 0 {name=l195 lab=ibias_b}
C {lab_pin.sym} 880 1560 0 0 {name=l196 lab=db}
C {lab_pin.sym} 920 1530 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 920 1560 0 0 {name=l198 lab=vdd}
T {ibias_b output, matched to M50B} 940 1600 0 0 0.2 0.2 {}
C {capa.sym} 1200 1560 0 0 {name=Cwb m=1 value=5f}
C {lab_pin.sym} 1200 1530 0 0 {name=l199 lab=db}
C {lab_pin.sym} 1200 1590 0 0 {name=l200 lab=vss}
T {wire load estimate} 1240 1600 0 0 0.2 0.2 {}
C {capa.sym} 1500 1560 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 1500 1530 0 0 {name=l201 lab=vg}
C {lab_pin.sym} 1500 1590 0 0 {name=l202 lab=vss}
T {wire load estimate} 1540 1600 0 0 0.2 0.2 {}
C {capa.sym} 1800 1560 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 1800 1530 0 0 {name=l203 lab=vr}
C {lab_pin.sym} 1800 1590 0 0 {name=l204 lab=vss}
T {wire load estimate} 1840 1600 0 0 0.2 0.2 {}
C {capa.sym} 2100 1560 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 2100 1530 0 0 {name=l205 lab=na}
C {lab_pin.sym} 2100 1590 0 0 {name=l206 lab=vss}
T {wire load estimate} 2140 1600 0 0 0.2 0.2 {}
C {capa.sym} 0 1820 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 0 1790 0 0 {name=l207 lab=tail}
C {lab_pin.sym} 0 1850 0 0 {name=l208 lab=vss}
T {wire load estimate} 40 1860 0 0 0.2 0.2 {}
C {capa.sym} 300 1820 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 300 1790 0 0 {name=l209 lab=nb}
C {lab_pin.sym} 300 1850 0 0 {name=l210 lab=vss}
T {wire load estimate} 340 1860 0 0 0.2 0.2 {}
C {capa.sym} 600 1820 0 0 {name=Cw6 m=1 value=5f}
C {lab_pin.sym} 600 1790 0 0 {name=l211 lab=sr}
C {lab_pin.sym} 600 1850 0 0 {name=l212 lab=vss}
T {wire load estimate} 640 1860 0 0 0.2 0.2 {}
C {capa.sym} 900 1820 0 0 {name=Cw7 m=1 value=5f}
C {lab_pin.sym} 900 1790 0 0 {name=l213 lab=su}
C {lab_pin.sym} 900 1850 0 0 {name=l214 lab=vss}
T {wire load estimate} 940 1860 0 0 0.2 0.2 {}
C {capa.sym} 1200 1820 0 0 {name=Cw8 m=1 value=5f}
C {lab_pin.sym} 1200 1790 0 0 {name=l215 lab=nc}
C {lab_pin.sym} 1200 1850 0 0 {name=l216 lab=vss}
T {wire load estimate} 1240 1860 0 0 0.2 0.2 {}
