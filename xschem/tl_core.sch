v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -340 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -280 0 0 {name=p3 lab=gxp}
C {iopin.sym} -300 -220 0 0 {name=p4 lab=gxn}
C {iopin.sym} -300 -160 0 0 {name=p5 lab=gyp}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=gyn}
C {iopin.sym} -300 -40 0 0 {name=p7 lab=ibias_a}
C {iopin.sym} -300 20 0 0 {name=p8 lab=ibias_b}
C {iopin.sym} -300 80 0 0 {name=p9 lab=ib_core}
C {iopin.sym} -300 140 0 0 {name=p10 lab=iop}
C {iopin.sym} -300 200 0 0 {name=p11 lab=ion}
T {CASCODE BIAS} -40 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=MK1 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=ib_core}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=ib_core}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vss}
T {W/L 1/16 sets vcn near 1.25 V} 50 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -240 0 0 {name=MK2 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l5 lab=vcp}
C {lab_pin.sym} -20 -240 0 0 {name=l6 lab=ib_core}
C {lab_pin.sym} 20 -210 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -240 0 0 {name=l8 lab=vss}
T {copies ib_core into vcp diode} 50 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=MK3 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -80 0 0 {name=l10 lab=vcp}
C {lab_pin.sym} 20 -50 0 0 {name=l11 lab=vcp}
C {lab_pin.sym} 20 -80 0 0 {name=l12 lab=vdd}
T {W/L 1/4 puts vcp 1.2 V under vdd} 50 -140 0 0 0.2 0.2 {}
T {INPUT DIODES} 360 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -400 0 0 {name=MIxp l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l13 lab=gxp}
C {lab_pin.sym} 380 -400 0 0 {name=l14 lab=gxp}
C {lab_pin.sym} 420 -370 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 -400 0 0 {name=l16 lab=vss}
T {W/L 1/4 holds pin 0.65 to 1.1 V} 450 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -240 0 0 {name=MIxn l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 0 {name=l17 lab=gxn}
C {lab_pin.sym} 380 -240 0 0 {name=l18 lab=gxn}
C {lab_pin.sym} 420 -210 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 420 -240 0 0 {name=l20 lab=vss}
T {W/L 1/4 holds pin 0.65 to 1.1 V} 450 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -80 0 0 {name=MIyp l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -110 0 0 {name=l21 lab=gyp}
C {lab_pin.sym} 380 -80 0 0 {name=l22 lab=gyp}
C {lab_pin.sym} 420 -50 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 -80 0 0 {name=l24 lab=vss}
T {W/L 1/4 holds pin 0.65 to 1.1 V} 450 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 80 0 0 {name=MIyn l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 50 0 0 {name=l25 lab=gyn}
C {lab_pin.sym} 380 80 0 0 {name=l26 lab=gyn}
C {lab_pin.sym} 420 110 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 80 0 0 {name=l28 lab=vss}
T {W/L 1/4 holds pin 0.65 to 1.1 V} 450 20 0 0 0.2 0.2 {}
T {SINKING COPIES} 760 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -400 0 0 {name=MN1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 780 -400 0 0 {name=l30 lab=gxp}
C {lab_pin.sym} 820 -370 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 820 -400 0 0 {name=l32 lab=vss}
T {unit copy of gxp diode} 850 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -240 0 0 {name=MN1c l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 0 {name=l33 lab=rxp}
C {lab_pin.sym} 780 -240 0 0 {name=l34 lab=ib_core}
C {lab_pin.sym} 820 -210 0 0 {name=l35 lab=n1}
C {lab_pin.sym} 820 -240 0 0 {name=l36 lab=vss}
T {cascode, wide for low Vgs} 850 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -80 0 0 {name=MN2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -110 0 0 {name=l37 lab=n2}
C {lab_pin.sym} 780 -80 0 0 {name=l38 lab=gyp}
C {lab_pin.sym} 820 -50 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 -80 0 0 {name=l40 lab=vss}
T {unit copy of gyp diode} 850 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 80 0 0 {name=MN2c l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 50 0 0 {name=l41 lab=ryp}
C {lab_pin.sym} 780 80 0 0 {name=l42 lab=ib_core}
C {lab_pin.sym} 820 110 0 0 {name=l43 lab=n2}
C {lab_pin.sym} 820 80 0 0 {name=l44 lab=vss}
T {cascode, wide for low Vgs} 850 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 240 0 0 {name=MN3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 0 {name=l45 lab=n3}
C {lab_pin.sym} 780 240 0 0 {name=l46 lab=gyn}
C {lab_pin.sym} 820 270 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 820 240 0 0 {name=l48 lab=vss}
T {unit copy of gyn diode} 850 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MN3c l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l49 lab=ryn}
C {lab_pin.sym} 780 400 0 0 {name=l50 lab=ib_core}
C {lab_pin.sym} 820 430 0 0 {name=l51 lab=n3}
C {lab_pin.sym} 820 400 0 0 {name=l52 lab=vss}
T {cascode, wide for low Vgs} 850 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 560 0 0 {name=MN4 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 0 {name=l53 lab=n4}
C {lab_pin.sym} 780 560 0 0 {name=l54 lab=gxn}
C {lab_pin.sym} 820 590 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 820 560 0 0 {name=l56 lab=vss}
T {unit copy of gxn diode} 850 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 720 0 0 {name=MN4c l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 690 0 0 {name=l57 lab=xa}
C {lab_pin.sym} 780 720 0 0 {name=l58 lab=ib_core}
C {lab_pin.sym} 820 750 0 0 {name=l59 lab=n4}
C {lab_pin.sym} 820 720 0 0 {name=l60 lab=vss}
T {cascode, wide for low Vgs} 850 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 880 0 0 {name=MN5 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 850 0 0 {name=l61 lab=n5}
C {lab_pin.sym} 780 880 0 0 {name=l62 lab=gxn}
C {lab_pin.sym} 820 910 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 820 880 0 0 {name=l64 lab=vss}
T {unit copy of gxn diode} 850 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1040 0 0 {name=MN5c l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 0 {name=l65 lab=xb}
C {lab_pin.sym} 780 1040 0 0 {name=l66 lab=ib_core}
C {lab_pin.sym} 820 1070 0 0 {name=l67 lab=n5}
C {lab_pin.sym} 820 1040 0 0 {name=l68 lab=vss}
T {cascode, wide for low Vgs} 850 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MN6 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l69 lab=n6}
C {lab_pin.sym} 780 1200 0 0 {name=l70 lab=gyn}
C {lab_pin.sym} 820 1230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l72 lab=vss}
T {unit copy of gyn diode} 850 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1360 0 0 {name=MN6c l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1330 0 0 {name=l73 lab=xa}
C {lab_pin.sym} 780 1360 0 0 {name=l74 lab=ib_core}
C {lab_pin.sym} 820 1390 0 0 {name=l75 lab=n6}
C {lab_pin.sym} 820 1360 0 0 {name=l76 lab=vss}
T {cascode, wide for low Vgs} 850 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1520 0 0 {name=MN7 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1490 0 0 {name=l77 lab=n7}
C {lab_pin.sym} 780 1520 0 0 {name=l78 lab=gyp}
C {lab_pin.sym} 820 1550 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 820 1520 0 0 {name=l80 lab=vss}
T {unit copy of gyp diode} 850 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1680 0 0 {name=MN7c l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1650 0 0 {name=l81 lab=xb}
C {lab_pin.sym} 780 1680 0 0 {name=l82 lab=ib_core}
C {lab_pin.sym} 820 1710 0 0 {name=l83 lab=n7}
C {lab_pin.sym} 820 1680 0 0 {name=l84 lab=vss}
T {cascode, wide for low Vgs} 850 1620 0 0 0.2 0.2 {}
T {PMOS REFERENCES} 1160 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MRxp l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l86 lab=rxp}
C {lab_pin.sym} 1220 -370 0 0 {name=l87 lab=rxp}
C {lab_pin.sym} 1220 -400 0 0 {name=l88 lab=vdd}
T {W/L 2, Vdsat 0.21 V at 2 uA} 1250 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -240 0 0 {name=MRyp l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1180 -240 0 0 {name=l90 lab=ryp}
C {lab_pin.sym} 1220 -210 0 0 {name=l91 lab=ryp}
C {lab_pin.sym} 1220 -240 0 0 {name=l92 lab=vdd}
T {W/L 2, Vdsat 0.21 V at 2 uA} 1250 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -80 0 0 {name=MRyn l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1180 -80 0 0 {name=l94 lab=ryn}
C {lab_pin.sym} 1220 -50 0 0 {name=l95 lab=ryn}
C {lab_pin.sym} 1220 -80 0 0 {name=l96 lab=vdd}
T {W/L 2, Vdsat 0.21 V at 2 uA} 1250 -140 0 0 0.2 0.2 {}
T {SOURCING COPIES} 1560 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -400 0 0 {name=MP1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1580 -400 0 0 {name=l98 lab=rxp}
C {lab_pin.sym} 1620 -370 0 0 {name=l99 lab=p1}
C {lab_pin.sym} 1620 -400 0 0 {name=l100 lab=vdd}
T {sourced copy of rxp} 1650 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -240 0 0 {name=MP1c l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 0 {name=l101 lab=p1}
C {lab_pin.sym} 1580 -240 0 0 {name=l102 lab=vcp}
C {lab_pin.sym} 1620 -210 0 0 {name=l103 lab=xa}
C {lab_pin.sym} 1620 -240 0 0 {name=l104 lab=p1}
T {cascode, keeps copy off the loop node swing} 1650 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -80 0 0 {name=MP2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -110 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1580 -80 0 0 {name=l106 lab=rxp}
C {lab_pin.sym} 1620 -50 0 0 {name=l107 lab=p2}
C {lab_pin.sym} 1620 -80 0 0 {name=l108 lab=vdd}
T {sourced copy of rxp} 1650 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 80 0 0 {name=MP2c l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 50 0 0 {name=l109 lab=p2}
C {lab_pin.sym} 1580 80 0 0 {name=l110 lab=vcp}
C {lab_pin.sym} 1620 110 0 0 {name=l111 lab=xb}
C {lab_pin.sym} 1620 80 0 0 {name=l112 lab=p2}
T {cascode, keeps copy off the loop node swing} 1650 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 240 0 0 {name=MP3 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1580 240 0 0 {name=l114 lab=ryp}
C {lab_pin.sym} 1620 270 0 0 {name=l115 lab=p3}
C {lab_pin.sym} 1620 240 0 0 {name=l116 lab=vdd}
T {sourced copy of ryp} 1650 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=MP3c l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l117 lab=p3}
C {lab_pin.sym} 1580 400 0 0 {name=l118 lab=vcp}
C {lab_pin.sym} 1620 430 0 0 {name=l119 lab=xa}
C {lab_pin.sym} 1620 400 0 0 {name=l120 lab=p3}
T {cascode, keeps copy off the loop node swing} 1650 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 560 0 0 {name=MP4 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 530 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1580 560 0 0 {name=l122 lab=ryn}
C {lab_pin.sym} 1620 590 0 0 {name=l123 lab=p4}
C {lab_pin.sym} 1620 560 0 0 {name=l124 lab=vdd}
T {sourced copy of ryn} 1650 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 720 0 0 {name=MP4c l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 690 0 0 {name=l125 lab=p4}
C {lab_pin.sym} 1580 720 0 0 {name=l126 lab=vcp}
C {lab_pin.sym} 1620 750 0 0 {name=l127 lab=xb}
C {lab_pin.sym} 1620 720 0 0 {name=l128 lab=p4}
T {cascode, keeps copy off the loop node swing} 1650 660 0 0 0.2 0.2 {}
T {LOOP A} 1960 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -400 0 0 {name=MDa l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l129 lab=ibias_a}
C {lab_pin.sym} 1980 -400 0 0 {name=l130 lab=ibias_a}
C {lab_pin.sym} 2020 -370 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 2020 -400 0 0 {name=l132 lab=vss}
T {Ibias diode, W/L 1/2, pin near 0.9 V} 2050 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -240 0 0 {name=MSa l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -270 0 0 {name=l133 lab=nba}
C {lab_pin.sym} 1980 -240 0 0 {name=l134 lab=ibias_a}
C {lab_pin.sym} 2020 -210 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2020 -240 0 0 {name=l136 lab=vss}
T {Ibias into the stack, Vdsat 0.2 V at trim top} 2050 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -80 0 0 {name=M3a l=16u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -110 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1980 -80 0 0 {name=l138 lab=na1}
C {lab_pin.sym} 2020 -50 0 0 {name=l139 lab=na1}
C {lab_pin.sym} 2020 -80 0 0 {name=l140 lab=vdd}
T {stack, L=16u for square law, W/L 0.375 keeps 0.4 uA in strong inversion} 2050 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 80 0 0 {name=M4a l=16u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 50 0 0 {name=l141 lab=na1}
C {lab_pin.sym} 1980 80 0 0 {name=l142 lab=nba}
C {lab_pin.sym} 2020 110 0 0 {name=l143 lab=nba}
C {lab_pin.sym} 2020 80 0 0 {name=l144 lab=na1}
T {stack, bulk at source, L=16u for square law, W/L 0.375 keeps 0.4 uA in strong inversion} 2050 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 240 0 0 {name=M1a l=16u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 210 0 0 {name=l145 lab=xa}
C {lab_pin.sym} 1980 240 0 0 {name=l146 lab=nba}
C {lab_pin.sym} 2020 270 0 0 {name=l147 lab=oa}
C {lab_pin.sym} 2020 240 0 0 {name=l148 lab=xa}
T {loop, bulk at source, L=16u for square law, W/L 0.375 keeps 0.4 uA in strong inversion} 2050 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 400 0 0 {name=M2a l=16u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1980 400 0 0 {name=l150 lab=xa}
C {lab_pin.sym} 2020 430 0 0 {name=l151 lab=xa}
C {lab_pin.sym} 2020 400 0 0 {name=l152 lab=vdd}
T {loop diode, L=16u for square law, W/L 0.375 keeps 0.4 uA in strong inversion} 2050 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 560 0 0 {name=MCa l=16u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 530 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1980 560 0 0 {name=l154 lab=xa}
C {lab_pin.sym} 2020 590 0 0 {name=l155 lab=ca}
C {lab_pin.sym} 2020 560 0 0 {name=l156 lab=vdd}
T {copy of M2a into the sum} 2050 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 720 0 0 {name=MKa l=16u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 690 0 0 {name=l157 lab=ca}
C {lab_pin.sym} 1980 720 0 0 {name=l158 lab=nba}
C {lab_pin.sym} 2020 750 0 0 {name=l159 lab=oa}
C {lab_pin.sym} 2020 720 0 0 {name=l160 lab=ca}
T {gate on nba puts MCa drain near xa} 2050 660 0 0 0.2 0.2 {}
T {LOOP B} 2760 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -400 0 0 {name=MDb l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -430 0 0 {name=l161 lab=ibias_b}
C {lab_pin.sym} 2780 -400 0 0 {name=l162 lab=ibias_b}
C {lab_pin.sym} 2820 -370 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 2820 -400 0 0 {name=l164 lab=vss}
T {Ibias diode, W/L 1/2, pin near 0.9 V} 2850 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -240 0 0 {name=MSb l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -270 0 0 {name=l165 lab=nbb}
C {lab_pin.sym} 2780 -240 0 0 {name=l166 lab=ibias_b}
C {lab_pin.sym} 2820 -210 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2820 -240 0 0 {name=l168 lab=vss}
T {Ibias into the stack, Vdsat 0.2 V at trim top} 2850 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -80 0 0 {name=M3b l=16u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -110 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 2780 -80 0 0 {name=l170 lab=nb1}
C {lab_pin.sym} 2820 -50 0 0 {name=l171 lab=nb1}
C {lab_pin.sym} 2820 -80 0 0 {name=l172 lab=vdd}
T {stack, L=16u for square law, W/L 0.375 keeps 0.4 uA in strong inversion} 2850 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 80 0 0 {name=M4b l=16u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 50 0 0 {name=l173 lab=nb1}
C {lab_pin.sym} 2780 80 0 0 {name=l174 lab=nbb}
C {lab_pin.sym} 2820 110 0 0 {name=l175 lab=nbb}
C {lab_pin.sym} 2820 80 0 0 {name=l176 lab=nb1}
T {stack, bulk at source, L=16u for square law, W/L 0.375 keeps 0.4 uA in strong inversion} 2850 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 240 0 0 {name=M1b l=16u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 210 0 0 {name=l177 lab=xb}
C {lab_pin.sym} 2780 240 0 0 {name=l178 lab=nbb}
C {lab_pin.sym} 2820 270 0 0 {name=l179 lab=ob}
C {lab_pin.sym} 2820 240 0 0 {name=l180 lab=xb}
T {loop, bulk at source, L=16u for square law, W/L 0.375 keeps 0.4 uA in strong inversion} 2850 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 400 0 0 {name=M2b l=16u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 2780 400 0 0 {name=l182 lab=xb}
C {lab_pin.sym} 2820 430 0 0 {name=l183 lab=xb}
C {lab_pin.sym} 2820 400 0 0 {name=l184 lab=vdd}
T {loop diode, L=16u for square law, W/L 0.375 keeps 0.4 uA in strong inversion} 2850 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 560 0 0 {name=MCb l=16u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 530 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 2780 560 0 0 {name=l186 lab=xb}
C {lab_pin.sym} 2820 590 0 0 {name=l187 lab=cb}
C {lab_pin.sym} 2820 560 0 0 {name=l188 lab=vdd}
T {copy of M2b into the sum} 2850 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 720 0 0 {name=MKb l=16u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 690 0 0 {name=l189 lab=cb}
C {lab_pin.sym} 2780 720 0 0 {name=l190 lab=nbb}
C {lab_pin.sym} 2820 750 0 0 {name=l191 lab=ob}
C {lab_pin.sym} 2820 720 0 0 {name=l192 lab=cb}
T {gate on nbb puts MCb drain near xb} 2850 660 0 0 0.2 0.2 {}
T {OUTPUT A} 2360 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -400 0 0 {name=MOac l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=l193 lab=oa}
C {lab_pin.sym} 2380 -400 0 0 {name=l194 lab=ib_core}
C {lab_pin.sym} 2420 -370 0 0 {name=l195 lab=sa}
C {lab_pin.sym} 2420 -400 0 0 {name=l196 lab=vss}
T {input cascode matches copy Vds} 2450 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -240 0 0 {name=MOa l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -270 0 0 {name=l197 lab=sa}
C {lab_pin.sym} 2380 -240 0 0 {name=l198 lab=oa}
C {lab_pin.sym} 2420 -210 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 2420 -240 0 0 {name=l200 lab=vss}
T {sum mirror, Vdsat 0.24 V at 4 uA} 2450 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -80 0 0 {name=MOa1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -110 0 0 {name=l201 lab=sa1}
C {lab_pin.sym} 2380 -80 0 0 {name=l202 lab=oa}
C {lab_pin.sym} 2420 -50 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 2420 -80 0 0 {name=l204 lab=vss}
T {copy sunk at ion} 2450 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 80 0 0 {name=MOa1c l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 50 0 0 {name=l205 lab=ion}
C {lab_pin.sym} 2380 80 0 0 {name=l206 lab=ib_core}
C {lab_pin.sym} 2420 110 0 0 {name=l207 lab=sa1}
C {lab_pin.sym} 2420 80 0 0 {name=l208 lab=vss}
T {output cascode} 2450 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 240 0 0 {name=MOa2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 210 0 0 {name=l209 lab=sa2}
C {lab_pin.sym} 2380 240 0 0 {name=l210 lab=oa}
C {lab_pin.sym} 2420 270 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 2420 240 0 0 {name=l212 lab=vss}
T {copy into PMOS reference} 2450 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 400 0 0 {name=MOa2c l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l213 lab=ra}
C {lab_pin.sym} 2380 400 0 0 {name=l214 lab=ib_core}
C {lab_pin.sym} 2420 430 0 0 {name=l215 lab=sa2}
C {lab_pin.sym} 2420 400 0 0 {name=l216 lab=vss}
T {cascode} 2450 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 560 0 0 {name=MRa l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 530 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 2380 560 0 0 {name=l218 lab=ra}
C {lab_pin.sym} 2420 590 0 0 {name=l219 lab=ra}
C {lab_pin.sym} 2420 560 0 0 {name=l220 lab=vdd}
T {W/L 2, Vdsat 0.24 V at 4 uA} 2450 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 720 0 0 {name=MQa l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 690 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 2380 720 0 0 {name=l222 lab=ra}
C {lab_pin.sym} 2420 750 0 0 {name=l223 lab=qa}
C {lab_pin.sym} 2420 720 0 0 {name=l224 lab=vdd}
T {copy sourced at iop} 2450 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 880 0 0 {name=MQac l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 850 0 0 {name=l225 lab=qa}
C {lab_pin.sym} 2380 880 0 0 {name=l226 lab=vcp}
C {lab_pin.sym} 2420 910 0 0 {name=l227 lab=iop}
C {lab_pin.sym} 2420 880 0 0 {name=l228 lab=qa}
T {output cascode} 2450 820 0 0 0.2 0.2 {}
T {OUTPUT B} 3160 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -400 0 0 {name=MObc l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -430 0 0 {name=l229 lab=ob}
C {lab_pin.sym} 3180 -400 0 0 {name=l230 lab=ib_core}
C {lab_pin.sym} 3220 -370 0 0 {name=l231 lab=sb}
C {lab_pin.sym} 3220 -400 0 0 {name=l232 lab=vss}
T {input cascode matches copy Vds} 3250 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -240 0 0 {name=MOb l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -270 0 0 {name=l233 lab=sb}
C {lab_pin.sym} 3180 -240 0 0 {name=l234 lab=ob}
C {lab_pin.sym} 3220 -210 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 3220 -240 0 0 {name=l236 lab=vss}
T {sum mirror, Vdsat 0.24 V at 4 uA} 3250 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -80 0 0 {name=MOb1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -110 0 0 {name=l237 lab=sb1}
C {lab_pin.sym} 3180 -80 0 0 {name=l238 lab=ob}
C {lab_pin.sym} 3220 -50 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 3220 -80 0 0 {name=l240 lab=vss}
T {copy sunk at iop} 3250 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 80 0 0 {name=MOb1c l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 50 0 0 {name=l241 lab=iop}
C {lab_pin.sym} 3180 80 0 0 {name=l242 lab=ib_core}
C {lab_pin.sym} 3220 110 0 0 {name=l243 lab=sb1}
C {lab_pin.sym} 3220 80 0 0 {name=l244 lab=vss}
T {output cascode} 3250 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 240 0 0 {name=MOb2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 210 0 0 {name=l245 lab=sb2}
C {lab_pin.sym} 3180 240 0 0 {name=l246 lab=ob}
C {lab_pin.sym} 3220 270 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 3220 240 0 0 {name=l248 lab=vss}
T {copy into PMOS reference} 3250 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 400 0 0 {name=MOb2c l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 370 0 0 {name=l249 lab=rb}
C {lab_pin.sym} 3180 400 0 0 {name=l250 lab=ib_core}
C {lab_pin.sym} 3220 430 0 0 {name=l251 lab=sb2}
C {lab_pin.sym} 3220 400 0 0 {name=l252 lab=vss}
T {cascode} 3250 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 560 0 0 {name=MRb l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 530 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 3180 560 0 0 {name=l254 lab=rb}
C {lab_pin.sym} 3220 590 0 0 {name=l255 lab=rb}
C {lab_pin.sym} 3220 560 0 0 {name=l256 lab=vdd}
T {W/L 2, Vdsat 0.24 V at 4 uA} 3250 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 720 0 0 {name=MQb l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 690 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 3180 720 0 0 {name=l258 lab=rb}
C {lab_pin.sym} 3220 750 0 0 {name=l259 lab=qb}
C {lab_pin.sym} 3220 720 0 0 {name=l260 lab=vdd}
T {copy sourced at ion} 3250 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 880 0 0 {name=MQbc l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 850 0 0 {name=l261 lab=qb}
C {lab_pin.sym} 3180 880 0 0 {name=l262 lab=vcp}
C {lab_pin.sym} 3220 910 0 0 {name=l263 lab=ion}
C {lab_pin.sym} 3220 880 0 0 {name=l264 lab=qb}
T {output cascode} 3250 820 0 0 0.2 0.2 {}
T {Loop W/L 0.375 balances moderate inversion at 0.4 uA against mobility reduction at 3.6 uA.
W/L 0.25 or 1 gives two to three times the core nonlinearity.} 1960 -620 0 0 0.25 0.25 {}
T {WIRE LOADS} 3560 -520 0 0 0.4 0.4 {}
C {capa.sym} 3600 -400 0 0 {name=Cw1 m=1 value=8f}
C {lab_pin.sym} 3600 -430 0 0 {name=l265 lab=xa}
C {lab_pin.sym} 3600 -370 0 0 {name=l266 lab=vss}
T {wire load estimate} 3630 -410 0 0 0.2 0.2 {}
C {capa.sym} 3600 -280 0 0 {name=Cw2 m=1 value=8f}
C {lab_pin.sym} 3600 -310 0 0 {name=l267 lab=xb}
C {lab_pin.sym} 3600 -250 0 0 {name=l268 lab=vss}
T {wire load estimate} 3630 -290 0 0 0.2 0.2 {}
C {capa.sym} 3600 -160 0 0 {name=Cw3 m=1 value=6f}
C {lab_pin.sym} 3600 -190 0 0 {name=l269 lab=oa}
C {lab_pin.sym} 3600 -130 0 0 {name=l270 lab=vss}
T {wire load estimate} 3630 -170 0 0 0.2 0.2 {}
C {capa.sym} 3600 -40 0 0 {name=Cw4 m=1 value=6f}
C {lab_pin.sym} 3600 -70 0 0 {name=l271 lab=ob}
C {lab_pin.sym} 3600 -10 0 0 {name=l272 lab=vss}
T {wire load estimate} 3630 -50 0 0 0.2 0.2 {}
C {capa.sym} 3600 80 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 3600 50 0 0 {name=l273 lab=nba}
C {lab_pin.sym} 3600 110 0 0 {name=l274 lab=vss}
T {wire load estimate} 3630 70 0 0 0.2 0.2 {}
C {capa.sym} 3600 200 0 0 {name=Cw6 m=1 value=5f}
C {lab_pin.sym} 3600 170 0 0 {name=l275 lab=nbb}
C {lab_pin.sym} 3600 230 0 0 {name=l276 lab=vss}
T {wire load estimate} 3630 190 0 0 0.2 0.2 {}
C {capa.sym} 3600 320 0 0 {name=Cw7 m=1 value=4f}
C {lab_pin.sym} 3600 290 0 0 {name=l277 lab=ra}
C {lab_pin.sym} 3600 350 0 0 {name=l278 lab=vss}
T {wire load estimate} 3630 310 0 0 0.2 0.2 {}
C {capa.sym} 3600 440 0 0 {name=Cw8 m=1 value=4f}
C {lab_pin.sym} 3600 410 0 0 {name=l279 lab=rb}
C {lab_pin.sym} 3600 470 0 0 {name=l280 lab=vss}
T {wire load estimate} 3630 430 0 0 0.2 0.2 {}
C {capa.sym} 3600 560 0 0 {name=Cw9 m=1 value=4f}
C {lab_pin.sym} 3600 530 0 0 {name=l281 lab=rxp}
C {lab_pin.sym} 3600 590 0 0 {name=l282 lab=vss}
T {wire load estimate} 3630 550 0 0 0.2 0.2 {}
C {capa.sym} 3600 680 0 0 {name=Cw10 m=1 value=4f}
C {lab_pin.sym} 3600 650 0 0 {name=l283 lab=ryp}
C {lab_pin.sym} 3600 710 0 0 {name=l284 lab=vss}
T {wire load estimate} 3630 670 0 0 0.2 0.2 {}
C {capa.sym} 3600 800 0 0 {name=Cw11 m=1 value=4f}
C {lab_pin.sym} 3600 770 0 0 {name=l285 lab=ryn}
C {lab_pin.sym} 3600 830 0 0 {name=l286 lab=vss}
T {wire load estimate} 3630 790 0 0 0.2 0.2 {}
C {capa.sym} 3600 920 0 0 {name=Cw12 m=1 value=10f}
C {lab_pin.sym} 3600 890 0 0 {name=l287 lab=vcp}
C {lab_pin.sym} 3600 950 0 0 {name=l288 lab=vss}
T {wire load estimate} 3630 910 0 0 0.2 0.2 {}
C {capa.sym} 3600 1040 0 0 {name=Cw13 m=1 value=10f}
C {lab_pin.sym} 3600 1010 0 0 {name=l289 lab=ib_core}
C {lab_pin.sym} 3600 1070 0 0 {name=l290 lab=vss}
T {wire load estimate} 3630 1030 0 0 0.2 0.2 {}
