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
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RB1 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=vr}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=rb1}
T {Rb 375k, 30 units of the macro's rppd unit (w 0.5, l 24.34, 12.65k at tt)} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CC model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=vg}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=vr}
T {Miller compensation across M1} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M2_1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=na}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=vr}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=vss}
T {error amp input, 2 units of 2/2 for common centroid, weak inversion for tail headroom} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M3_1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vg}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=vref}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {error amp input, 2 units of 2/2 matched to M2} 1240 40 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=M14 l=166.7u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l61 lab=su}
C {lab_pin.sym} -20 520 0 0 {name=l62 lab=vref}
C {lab_pin.sym} 20 490 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l64 lab=vdd}
T {weak pull-up, gate on vref and W/L 1/333 hold it near 0.1 uA, 0.5 wide for the drawn contacts} 40 560 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 520 0 0 {name=M31A_1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 0 {name=l89 lab=ka}
C {lab_pin.sym} 2080 520 0 0 {name=l90 lab=nb}
C {lab_pin.sym} 2120 550 0 0 {name=l91 lab=s1a}
C {lab_pin.sym} 2120 520 0 0 {name=l92 lab=vss}
T {bit 1, 2 units of the 1/4 trim unit} 2140 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=M41A l=0.45u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l93 lab=s1a}
C {lab_pin.sym} -20 780 0 0 {name=l94 lab=t1}
C {lab_pin.sym} 20 810 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l96 lab=vss}
T {switch of bit 1, width scaled with the weight} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 780 0 0 {name=M32A_1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l97 lab=ka}
C {lab_pin.sym} 280 780 0 0 {name=l98 lab=nb}
C {lab_pin.sym} 320 810 0 0 {name=l99 lab=s2a}
C {lab_pin.sym} 320 780 0 0 {name=l100 lab=vss}
T {bit 2, 4 units of the 1/4 trim unit} 340 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 780 0 0 {name=M42A l=0.45u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 0 {name=l101 lab=s2a}
C {lab_pin.sym} 580 780 0 0 {name=l102 lab=t2}
C {lab_pin.sym} 620 810 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 620 780 0 0 {name=l104 lab=vss}
T {switch of bit 2, width scaled with the weight} 640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 780 0 0 {name=M33A_1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 0 {name=l105 lab=ka}
C {lab_pin.sym} 880 780 0 0 {name=l106 lab=nb}
C {lab_pin.sym} 920 810 0 0 {name=l107 lab=s3a}
C {lab_pin.sym} 920 780 0 0 {name=l108 lab=vss}
T {bit 3, 8 units of the 1/4 trim unit} 940 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 780 0 0 {name=M43A l=0.45u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l109 lab=s3a}
C {lab_pin.sym} 1180 780 0 0 {name=l110 lab=t3}
C {lab_pin.sym} 1220 810 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 780 0 0 {name=l112 lab=vss}
T {switch of bit 3, width scaled with the weight} 1240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 780 0 0 {name=M34A_1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 0 {name=l113 lab=ka}
C {lab_pin.sym} 1480 780 0 0 {name=l114 lab=nb}
C {lab_pin.sym} 1520 810 0 0 {name=l115 lab=s4a}
C {lab_pin.sym} 1520 780 0 0 {name=l116 lab=vss}
T {bit 4, 16 units of the 1/4 trim unit} 1540 820 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=M31B_1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l153 lab=kb}
C {lab_pin.sym} -20 1300 0 0 {name=l154 lab=nb}
C {lab_pin.sym} 20 1330 0 0 {name=l155 lab=s1b}
C {lab_pin.sym} 20 1300 0 0 {name=l156 lab=vss}
T {bit 1, 2 units of the 1/4 trim unit} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1300 0 0 {name=M41B l=0.45u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l157 lab=s1b}
C {lab_pin.sym} 280 1300 0 0 {name=l158 lab=t1}
C {lab_pin.sym} 320 1330 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 320 1300 0 0 {name=l160 lab=vss}
T {switch of bit 1, width scaled with the weight} 340 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1300 0 0 {name=M32B_1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l161 lab=kb}
C {lab_pin.sym} 580 1300 0 0 {name=l162 lab=nb}
C {lab_pin.sym} 620 1330 0 0 {name=l163 lab=s2b}
C {lab_pin.sym} 620 1300 0 0 {name=l164 lab=vss}
T {bit 2, 4 units of the 1/4 trim unit} 640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1300 0 0 {name=M42B l=0.45u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 0 {name=l165 lab=s2b}
C {lab_pin.sym} 880 1300 0 0 {name=l166 lab=t2}
C {lab_pin.sym} 920 1330 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 920 1300 0 0 {name=l168 lab=vss}
T {switch of bit 2, width scaled with the weight} 940 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=M33B_1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l169 lab=kb}
C {lab_pin.sym} 1180 1300 0 0 {name=l170 lab=nb}
C {lab_pin.sym} 1220 1330 0 0 {name=l171 lab=s3b}
C {lab_pin.sym} 1220 1300 0 0 {name=l172 lab=vss}
T {bit 3, 8 units of the 1/4 trim unit} 1240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1300 0 0 {name=M43B l=0.45u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 0 {name=l173 lab=s3b}
C {lab_pin.sym} 1480 1300 0 0 {name=l174 lab=t3}
C {lab_pin.sym} 1520 1330 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1520 1300 0 0 {name=l176 lab=vss}
T {switch of bit 3, width scaled with the weight} 1540 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1300 0 0 {name=M34B_1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 0 {name=l177 lab=kb}
C {lab_pin.sym} 1780 1300 0 0 {name=l178 lab=nb}
C {lab_pin.sym} 1820 1330 0 0 {name=l179 lab=s4b}
C {lab_pin.sym} 1820 1300 0 0 {name=l180 lab=vss}
T {bit 4, 16 units of the 1/4 trim unit} 1840 1340 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2100 0 0 {name=M2_2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=lu1 lab=na}
C {lab_pin.sym} -20 2100 0 0 {name=lu2 lab=vr}
C {lab_pin.sym} 20 2130 0 0 {name=lu3 lab=tail}
C {lab_pin.sym} 20 2100 0 0 {name=lu4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2100 0 0 {name=M3_2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=lu5 lab=vg}
C {lab_pin.sym} 280 2100 0 0 {name=lu6 lab=vref}
C {lab_pin.sym} 320 2130 0 0 {name=lu7 lab=tail}
C {lab_pin.sym} 320 2100 0 0 {name=lu8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2100 0 0 {name=M31A_2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2070 0 0 {name=lu9 lab=ka}
C {lab_pin.sym} 580 2100 0 0 {name=lu10 lab=nb}
C {lab_pin.sym} 620 2130 0 0 {name=lu11 lab=s1a}
C {lab_pin.sym} 620 2100 0 0 {name=lu12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2100 0 0 {name=M32A_2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2070 0 0 {name=lu13 lab=ka}
C {lab_pin.sym} 880 2100 0 0 {name=lu14 lab=nb}
C {lab_pin.sym} 920 2130 0 0 {name=lu15 lab=s2a}
C {lab_pin.sym} 920 2100 0 0 {name=lu16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2100 0 0 {name=M32A_3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=lu17 lab=ka}
C {lab_pin.sym} 1180 2100 0 0 {name=lu18 lab=nb}
C {lab_pin.sym} 1220 2130 0 0 {name=lu19 lab=s2a}
C {lab_pin.sym} 1220 2100 0 0 {name=lu20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2100 0 0 {name=M32A_4 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 0 {name=lu21 lab=ka}
C {lab_pin.sym} 1480 2100 0 0 {name=lu22 lab=nb}
C {lab_pin.sym} 1520 2130 0 0 {name=lu23 lab=s2a}
C {lab_pin.sym} 1520 2100 0 0 {name=lu24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2100 0 0 {name=M33A_2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 0 {name=lu25 lab=ka}
C {lab_pin.sym} 1780 2100 0 0 {name=lu26 lab=nb}
C {lab_pin.sym} 1820 2130 0 0 {name=lu27 lab=s3a}
C {lab_pin.sym} 1820 2100 0 0 {name=lu28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2100 0 0 {name=M33A_3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2070 0 0 {name=lu29 lab=ka}
C {lab_pin.sym} 2080 2100 0 0 {name=lu30 lab=nb}
C {lab_pin.sym} 2120 2130 0 0 {name=lu31 lab=s3a}
C {lab_pin.sym} 2120 2100 0 0 {name=lu32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2360 0 0 {name=M33A_4 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2330 0 0 {name=lu33 lab=ka}
C {lab_pin.sym} -20 2360 0 0 {name=lu34 lab=nb}
C {lab_pin.sym} 20 2390 0 0 {name=lu35 lab=s3a}
C {lab_pin.sym} 20 2360 0 0 {name=lu36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2360 0 0 {name=M33A_5 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2330 0 0 {name=lu37 lab=ka}
C {lab_pin.sym} 280 2360 0 0 {name=lu38 lab=nb}
C {lab_pin.sym} 320 2390 0 0 {name=lu39 lab=s3a}
C {lab_pin.sym} 320 2360 0 0 {name=lu40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2360 0 0 {name=M33A_6 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2330 0 0 {name=lu41 lab=ka}
C {lab_pin.sym} 580 2360 0 0 {name=lu42 lab=nb}
C {lab_pin.sym} 620 2390 0 0 {name=lu43 lab=s3a}
C {lab_pin.sym} 620 2360 0 0 {name=lu44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2360 0 0 {name=M33A_7 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2330 0 0 {name=lu45 lab=ka}
C {lab_pin.sym} 880 2360 0 0 {name=lu46 lab=nb}
C {lab_pin.sym} 920 2390 0 0 {name=lu47 lab=s3a}
C {lab_pin.sym} 920 2360 0 0 {name=lu48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2360 0 0 {name=M33A_8 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2330 0 0 {name=lu49 lab=ka}
C {lab_pin.sym} 1180 2360 0 0 {name=lu50 lab=nb}
C {lab_pin.sym} 1220 2390 0 0 {name=lu51 lab=s3a}
C {lab_pin.sym} 1220 2360 0 0 {name=lu52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2360 0 0 {name=M34A_2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2330 0 0 {name=lu53 lab=ka}
C {lab_pin.sym} 1480 2360 0 0 {name=lu54 lab=nb}
C {lab_pin.sym} 1520 2390 0 0 {name=lu55 lab=s4a}
C {lab_pin.sym} 1520 2360 0 0 {name=lu56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2360 0 0 {name=M34A_3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2330 0 0 {name=lu57 lab=ka}
C {lab_pin.sym} 1780 2360 0 0 {name=lu58 lab=nb}
C {lab_pin.sym} 1820 2390 0 0 {name=lu59 lab=s4a}
C {lab_pin.sym} 1820 2360 0 0 {name=lu60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2360 0 0 {name=M34A_4 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2330 0 0 {name=lu61 lab=ka}
C {lab_pin.sym} 2080 2360 0 0 {name=lu62 lab=nb}
C {lab_pin.sym} 2120 2390 0 0 {name=lu63 lab=s4a}
C {lab_pin.sym} 2120 2360 0 0 {name=lu64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2620 0 0 {name=M34A_5 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2590 0 0 {name=lu65 lab=ka}
C {lab_pin.sym} -20 2620 0 0 {name=lu66 lab=nb}
C {lab_pin.sym} 20 2650 0 0 {name=lu67 lab=s4a}
C {lab_pin.sym} 20 2620 0 0 {name=lu68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2620 0 0 {name=M34A_6 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2590 0 0 {name=lu69 lab=ka}
C {lab_pin.sym} 280 2620 0 0 {name=lu70 lab=nb}
C {lab_pin.sym} 320 2650 0 0 {name=lu71 lab=s4a}
C {lab_pin.sym} 320 2620 0 0 {name=lu72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2620 0 0 {name=M34A_7 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2590 0 0 {name=lu73 lab=ka}
C {lab_pin.sym} 580 2620 0 0 {name=lu74 lab=nb}
C {lab_pin.sym} 620 2650 0 0 {name=lu75 lab=s4a}
C {lab_pin.sym} 620 2620 0 0 {name=lu76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2620 0 0 {name=M34A_8 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2590 0 0 {name=lu77 lab=ka}
C {lab_pin.sym} 880 2620 0 0 {name=lu78 lab=nb}
C {lab_pin.sym} 920 2650 0 0 {name=lu79 lab=s4a}
C {lab_pin.sym} 920 2620 0 0 {name=lu80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2620 0 0 {name=M34A_9 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2590 0 0 {name=lu81 lab=ka}
C {lab_pin.sym} 1180 2620 0 0 {name=lu82 lab=nb}
C {lab_pin.sym} 1220 2650 0 0 {name=lu83 lab=s4a}
C {lab_pin.sym} 1220 2620 0 0 {name=lu84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2620 0 0 {name=M34A_10 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2590 0 0 {name=lu85 lab=ka}
C {lab_pin.sym} 1480 2620 0 0 {name=lu86 lab=nb}
C {lab_pin.sym} 1520 2650 0 0 {name=lu87 lab=s4a}
C {lab_pin.sym} 1520 2620 0 0 {name=lu88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2620 0 0 {name=M34A_11 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2590 0 0 {name=lu89 lab=ka}
C {lab_pin.sym} 1780 2620 0 0 {name=lu90 lab=nb}
C {lab_pin.sym} 1820 2650 0 0 {name=lu91 lab=s4a}
C {lab_pin.sym} 1820 2620 0 0 {name=lu92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2620 0 0 {name=M34A_12 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2590 0 0 {name=lu93 lab=ka}
C {lab_pin.sym} 2080 2620 0 0 {name=lu94 lab=nb}
C {lab_pin.sym} 2120 2650 0 0 {name=lu95 lab=s4a}
C {lab_pin.sym} 2120 2620 0 0 {name=lu96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2880 0 0 {name=M34A_13 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 0 {name=lu97 lab=ka}
C {lab_pin.sym} -20 2880 0 0 {name=lu98 lab=nb}
C {lab_pin.sym} 20 2910 0 0 {name=lu99 lab=s4a}
C {lab_pin.sym} 20 2880 0 0 {name=lu100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2880 0 0 {name=M34A_14 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2850 0 0 {name=lu101 lab=ka}
C {lab_pin.sym} 280 2880 0 0 {name=lu102 lab=nb}
C {lab_pin.sym} 320 2910 0 0 {name=lu103 lab=s4a}
C {lab_pin.sym} 320 2880 0 0 {name=lu104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2880 0 0 {name=M34A_15 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2850 0 0 {name=lu105 lab=ka}
C {lab_pin.sym} 580 2880 0 0 {name=lu106 lab=nb}
C {lab_pin.sym} 620 2910 0 0 {name=lu107 lab=s4a}
C {lab_pin.sym} 620 2880 0 0 {name=lu108 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2880 0 0 {name=M34A_16 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2850 0 0 {name=lu109 lab=ka}
C {lab_pin.sym} 880 2880 0 0 {name=lu110 lab=nb}
C {lab_pin.sym} 920 2910 0 0 {name=lu111 lab=s4a}
C {lab_pin.sym} 920 2880 0 0 {name=lu112 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2880 0 0 {name=M31B_2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2850 0 0 {name=lu113 lab=kb}
C {lab_pin.sym} 1180 2880 0 0 {name=lu114 lab=nb}
C {lab_pin.sym} 1220 2910 0 0 {name=lu115 lab=s1b}
C {lab_pin.sym} 1220 2880 0 0 {name=lu116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2880 0 0 {name=M32B_2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2850 0 0 {name=lu117 lab=kb}
C {lab_pin.sym} 1480 2880 0 0 {name=lu118 lab=nb}
C {lab_pin.sym} 1520 2910 0 0 {name=lu119 lab=s2b}
C {lab_pin.sym} 1520 2880 0 0 {name=lu120 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2880 0 0 {name=M32B_3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2850 0 0 {name=lu121 lab=kb}
C {lab_pin.sym} 1780 2880 0 0 {name=lu122 lab=nb}
C {lab_pin.sym} 1820 2910 0 0 {name=lu123 lab=s2b}
C {lab_pin.sym} 1820 2880 0 0 {name=lu124 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2880 0 0 {name=M32B_4 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2850 0 0 {name=lu125 lab=kb}
C {lab_pin.sym} 2080 2880 0 0 {name=lu126 lab=nb}
C {lab_pin.sym} 2120 2910 0 0 {name=lu127 lab=s2b}
C {lab_pin.sym} 2120 2880 0 0 {name=lu128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3140 0 0 {name=M33B_2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3110 0 0 {name=lu129 lab=kb}
C {lab_pin.sym} -20 3140 0 0 {name=lu130 lab=nb}
C {lab_pin.sym} 20 3170 0 0 {name=lu131 lab=s3b}
C {lab_pin.sym} 20 3140 0 0 {name=lu132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3140 0 0 {name=M33B_3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3110 0 0 {name=lu133 lab=kb}
C {lab_pin.sym} 280 3140 0 0 {name=lu134 lab=nb}
C {lab_pin.sym} 320 3170 0 0 {name=lu135 lab=s3b}
C {lab_pin.sym} 320 3140 0 0 {name=lu136 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3140 0 0 {name=M33B_4 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3110 0 0 {name=lu137 lab=kb}
C {lab_pin.sym} 580 3140 0 0 {name=lu138 lab=nb}
C {lab_pin.sym} 620 3170 0 0 {name=lu139 lab=s3b}
C {lab_pin.sym} 620 3140 0 0 {name=lu140 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3140 0 0 {name=M33B_5 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3110 0 0 {name=lu141 lab=kb}
C {lab_pin.sym} 880 3140 0 0 {name=lu142 lab=nb}
C {lab_pin.sym} 920 3170 0 0 {name=lu143 lab=s3b}
C {lab_pin.sym} 920 3140 0 0 {name=lu144 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3140 0 0 {name=M33B_6 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3110 0 0 {name=lu145 lab=kb}
C {lab_pin.sym} 1180 3140 0 0 {name=lu146 lab=nb}
C {lab_pin.sym} 1220 3170 0 0 {name=lu147 lab=s3b}
C {lab_pin.sym} 1220 3140 0 0 {name=lu148 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3140 0 0 {name=M33B_7 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3110 0 0 {name=lu149 lab=kb}
C {lab_pin.sym} 1480 3140 0 0 {name=lu150 lab=nb}
C {lab_pin.sym} 1520 3170 0 0 {name=lu151 lab=s3b}
C {lab_pin.sym} 1520 3140 0 0 {name=lu152 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3140 0 0 {name=M33B_8 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3110 0 0 {name=lu153 lab=kb}
C {lab_pin.sym} 1780 3140 0 0 {name=lu154 lab=nb}
C {lab_pin.sym} 1820 3170 0 0 {name=lu155 lab=s3b}
C {lab_pin.sym} 1820 3140 0 0 {name=lu156 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3140 0 0 {name=M34B_2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3110 0 0 {name=lu157 lab=kb}
C {lab_pin.sym} 2080 3140 0 0 {name=lu158 lab=nb}
C {lab_pin.sym} 2120 3170 0 0 {name=lu159 lab=s4b}
C {lab_pin.sym} 2120 3140 0 0 {name=lu160 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3400 0 0 {name=M34B_3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 0 {name=lu161 lab=kb}
C {lab_pin.sym} -20 3400 0 0 {name=lu162 lab=nb}
C {lab_pin.sym} 20 3430 0 0 {name=lu163 lab=s4b}
C {lab_pin.sym} 20 3400 0 0 {name=lu164 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3400 0 0 {name=M34B_4 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3370 0 0 {name=lu165 lab=kb}
C {lab_pin.sym} 280 3400 0 0 {name=lu166 lab=nb}
C {lab_pin.sym} 320 3430 0 0 {name=lu167 lab=s4b}
C {lab_pin.sym} 320 3400 0 0 {name=lu168 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3400 0 0 {name=M34B_5 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3370 0 0 {name=lu169 lab=kb}
C {lab_pin.sym} 580 3400 0 0 {name=lu170 lab=nb}
C {lab_pin.sym} 620 3430 0 0 {name=lu171 lab=s4b}
C {lab_pin.sym} 620 3400 0 0 {name=lu172 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3400 0 0 {name=M34B_6 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3370 0 0 {name=lu173 lab=kb}
C {lab_pin.sym} 880 3400 0 0 {name=lu174 lab=nb}
C {lab_pin.sym} 920 3430 0 0 {name=lu175 lab=s4b}
C {lab_pin.sym} 920 3400 0 0 {name=lu176 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3400 0 0 {name=M34B_7 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3370 0 0 {name=lu177 lab=kb}
C {lab_pin.sym} 1180 3400 0 0 {name=lu178 lab=nb}
C {lab_pin.sym} 1220 3430 0 0 {name=lu179 lab=s4b}
C {lab_pin.sym} 1220 3400 0 0 {name=lu180 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3400 0 0 {name=M34B_8 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3370 0 0 {name=lu181 lab=kb}
C {lab_pin.sym} 1480 3400 0 0 {name=lu182 lab=nb}
C {lab_pin.sym} 1520 3430 0 0 {name=lu183 lab=s4b}
C {lab_pin.sym} 1520 3400 0 0 {name=lu184 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3400 0 0 {name=M34B_9 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3370 0 0 {name=lu185 lab=kb}
C {lab_pin.sym} 1780 3400 0 0 {name=lu186 lab=nb}
C {lab_pin.sym} 1820 3430 0 0 {name=lu187 lab=s4b}
C {lab_pin.sym} 1820 3400 0 0 {name=lu188 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3400 0 0 {name=M34B_10 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3370 0 0 {name=lu189 lab=kb}
C {lab_pin.sym} 2080 3400 0 0 {name=lu190 lab=nb}
C {lab_pin.sym} 2120 3430 0 0 {name=lu191 lab=s4b}
C {lab_pin.sym} 2120 3400 0 0 {name=lu192 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3660 0 0 {name=M34B_11 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3630 0 0 {name=lu193 lab=kb}
C {lab_pin.sym} -20 3660 0 0 {name=lu194 lab=nb}
C {lab_pin.sym} 20 3690 0 0 {name=lu195 lab=s4b}
C {lab_pin.sym} 20 3660 0 0 {name=lu196 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3660 0 0 {name=M34B_12 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3630 0 0 {name=lu197 lab=kb}
C {lab_pin.sym} 280 3660 0 0 {name=lu198 lab=nb}
C {lab_pin.sym} 320 3690 0 0 {name=lu199 lab=s4b}
C {lab_pin.sym} 320 3660 0 0 {name=lu200 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3660 0 0 {name=M34B_13 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3630 0 0 {name=lu201 lab=kb}
C {lab_pin.sym} 580 3660 0 0 {name=lu202 lab=nb}
C {lab_pin.sym} 620 3690 0 0 {name=lu203 lab=s4b}
C {lab_pin.sym} 620 3660 0 0 {name=lu204 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3660 0 0 {name=M34B_14 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3630 0 0 {name=lu205 lab=kb}
C {lab_pin.sym} 880 3660 0 0 {name=lu206 lab=nb}
C {lab_pin.sym} 920 3690 0 0 {name=lu207 lab=s4b}
C {lab_pin.sym} 920 3660 0 0 {name=lu208 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3660 0 0 {name=M34B_15 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3630 0 0 {name=lu209 lab=kb}
C {lab_pin.sym} 1180 3660 0 0 {name=lu210 lab=nb}
C {lab_pin.sym} 1220 3690 0 0 {name=lu211 lab=s4b}
C {lab_pin.sym} 1220 3660 0 0 {name=lu212 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3660 0 0 {name=M34B_16 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3630 0 0 {name=lu213 lab=kb}
C {lab_pin.sym} 1480 3660 0 0 {name=lu214 lab=nb}
C {lab_pin.sym} 1520 3690 0 0 {name=lu215 lab=s4b}
C {lab_pin.sym} 1520 3660 0 0 {name=lu216 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 3660 0 0 {name=RB2 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 3630 0 0 {name=lu217 lab=rb1}
C {lab_pin.sym} 1800 3690 0 0 {name=lu218 lab=rb2}
C {sg13g2_pr/rppd.sym} 2100 3660 0 0 {name=RB3 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 3630 0 0 {name=lu219 lab=rb2}
C {lab_pin.sym} 2100 3690 0 0 {name=lu220 lab=rb3}
C {sg13g2_pr/rppd.sym} 0 3920 0 0 {name=RB4 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3890 0 0 {name=lu221 lab=rb3}
C {lab_pin.sym} 0 3950 0 0 {name=lu222 lab=rb4}
C {sg13g2_pr/rppd.sym} 300 3920 0 0 {name=RB5 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 3890 0 0 {name=lu223 lab=rb4}
C {lab_pin.sym} 300 3950 0 0 {name=lu224 lab=rb5}
C {sg13g2_pr/rppd.sym} 600 3920 0 0 {name=RB6 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 3890 0 0 {name=lu225 lab=rb5}
C {lab_pin.sym} 600 3950 0 0 {name=lu226 lab=rb6}
C {sg13g2_pr/rppd.sym} 900 3920 0 0 {name=RB7 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 3890 0 0 {name=lu227 lab=rb6}
C {lab_pin.sym} 900 3950 0 0 {name=lu228 lab=rb7}
C {sg13g2_pr/rppd.sym} 1200 3920 0 0 {name=RB8 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3890 0 0 {name=lu229 lab=rb7}
C {lab_pin.sym} 1200 3950 0 0 {name=lu230 lab=rb8}
C {sg13g2_pr/rppd.sym} 1500 3920 0 0 {name=RB9 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 3890 0 0 {name=lu231 lab=rb8}
C {lab_pin.sym} 1500 3950 0 0 {name=lu232 lab=rb9}
C {sg13g2_pr/rppd.sym} 1800 3920 0 0 {name=RB10 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 3890 0 0 {name=lu233 lab=rb9}
C {lab_pin.sym} 1800 3950 0 0 {name=lu234 lab=rb10}
C {sg13g2_pr/rppd.sym} 2100 3920 0 0 {name=RB11 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 3890 0 0 {name=lu235 lab=rb10}
C {lab_pin.sym} 2100 3950 0 0 {name=lu236 lab=rb11}
C {sg13g2_pr/rppd.sym} 0 4180 0 0 {name=RB12 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4150 0 0 {name=lu237 lab=rb11}
C {lab_pin.sym} 0 4210 0 0 {name=lu238 lab=rb12}
C {sg13g2_pr/rppd.sym} 300 4180 0 0 {name=RB13 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 4150 0 0 {name=lu239 lab=rb12}
C {lab_pin.sym} 300 4210 0 0 {name=lu240 lab=rb13}
C {sg13g2_pr/rppd.sym} 600 4180 0 0 {name=RB14 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 4150 0 0 {name=lu241 lab=rb13}
C {lab_pin.sym} 600 4210 0 0 {name=lu242 lab=rb14}
C {sg13g2_pr/rppd.sym} 900 4180 0 0 {name=RB15 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 4150 0 0 {name=lu243 lab=rb14}
C {lab_pin.sym} 900 4210 0 0 {name=lu244 lab=rb15}
C {sg13g2_pr/rppd.sym} 1200 4180 0 0 {name=RB16 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 4150 0 0 {name=lu245 lab=rb15}
C {lab_pin.sym} 1200 4210 0 0 {name=lu246 lab=rb16}
C {sg13g2_pr/rppd.sym} 1500 4180 0 0 {name=RB17 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 4150 0 0 {name=lu247 lab=rb16}
C {lab_pin.sym} 1500 4210 0 0 {name=lu248 lab=rb17}
C {sg13g2_pr/rppd.sym} 1800 4180 0 0 {name=RB18 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 4150 0 0 {name=lu249 lab=rb17}
C {lab_pin.sym} 1800 4210 0 0 {name=lu250 lab=rb18}
C {sg13g2_pr/rppd.sym} 2100 4180 0 0 {name=RB19 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 4150 0 0 {name=lu251 lab=rb18}
C {lab_pin.sym} 2100 4210 0 0 {name=lu252 lab=rb19}
C {sg13g2_pr/rppd.sym} 0 4440 0 0 {name=RB20 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4410 0 0 {name=lu253 lab=rb19}
C {lab_pin.sym} 0 4470 0 0 {name=lu254 lab=rb20}
C {sg13g2_pr/rppd.sym} 300 4440 0 0 {name=RB21 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 4410 0 0 {name=lu255 lab=rb20}
C {lab_pin.sym} 300 4470 0 0 {name=lu256 lab=rb21}
C {sg13g2_pr/rppd.sym} 600 4440 0 0 {name=RB22 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 4410 0 0 {name=lu257 lab=rb21}
C {lab_pin.sym} 600 4470 0 0 {name=lu258 lab=rb22}
C {sg13g2_pr/rppd.sym} 900 4440 0 0 {name=RB23 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 4410 0 0 {name=lu259 lab=rb22}
C {lab_pin.sym} 900 4470 0 0 {name=lu260 lab=rb23}
C {sg13g2_pr/rppd.sym} 1200 4440 0 0 {name=RB24 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 4410 0 0 {name=lu261 lab=rb23}
C {lab_pin.sym} 1200 4470 0 0 {name=lu262 lab=rb24}
C {sg13g2_pr/rppd.sym} 1500 4440 0 0 {name=RB25 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 4410 0 0 {name=lu263 lab=rb24}
C {lab_pin.sym} 1500 4470 0 0 {name=lu264 lab=rb25}
C {sg13g2_pr/rppd.sym} 1800 4440 0 0 {name=RB26 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 4410 0 0 {name=lu265 lab=rb25}
C {lab_pin.sym} 1800 4470 0 0 {name=lu266 lab=rb26}
C {sg13g2_pr/rppd.sym} 2100 4440 0 0 {name=RB27 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 4410 0 0 {name=lu267 lab=rb26}
C {lab_pin.sym} 2100 4470 0 0 {name=lu268 lab=rb27}
C {sg13g2_pr/rppd.sym} 0 4700 0 0 {name=RB28 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4670 0 0 {name=lu269 lab=rb27}
C {lab_pin.sym} 0 4730 0 0 {name=lu270 lab=rb28}
C {sg13g2_pr/rppd.sym} 300 4700 0 0 {name=RB29 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 4670 0 0 {name=lu271 lab=rb28}
C {lab_pin.sym} 300 4730 0 0 {name=lu272 lab=rb29}
C {sg13g2_pr/rppd.sym} 600 4700 0 0 {name=RB30 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 4670 0 0 {name=lu273 lab=rb29}
C {lab_pin.sym} 600 4730 0 0 {name=lu274 lab=vss}
