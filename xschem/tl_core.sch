v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -340 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -280 0 0 {name=p3 lab=gxp}
C {iopin.sym} -600 -220 0 0 {name=p4 lab=gxn}
C {iopin.sym} -600 -160 0 0 {name=p5 lab=gyp}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=gyn}
C {iopin.sym} -600 -40 0 0 {name=p7 lab=ibias_a}
C {iopin.sym} -600 20 0 0 {name=p8 lab=ibias_b}
C {iopin.sym} -600 80 0 0 {name=p9 lab=ib_core}
C {iopin.sym} -600 140 0 0 {name=p10 lab=iop}
C {iopin.sym} -600 200 0 0 {name=p11 lab=ion}
T {CASCODE BIAS} -80 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=MK1 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=ib_core}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=ib_core}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vss}
T {W/L 1/16 sets vcn near 1.25 V} 100 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -240 0 0 {name=MK2 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l5 lab=vcp}
C {lab_pin.sym} -20 -240 0 0 {name=l6 lab=ib_core}
C {lab_pin.sym} 20 -210 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -240 0 0 {name=l8 lab=vss}
T {copies ib_core into vcp diode} 100 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=MK3 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -80 0 0 {name=l10 lab=vcp}
C {lab_pin.sym} 20 -50 0 0 {name=l11 lab=vcp}
C {lab_pin.sym} 20 -80 0 0 {name=l12 lab=vdd}
T {W/L 1/4 puts vcp 1.2 V under vdd} 100 -140 0 0 0.2 0.2 {}
T {INPUT DIODES} 720 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -400 0 0 {name=MIxp_1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l13 lab=gxp}
C {lab_pin.sym} 780 -400 0 0 {name=l14 lab=gxp}
C {lab_pin.sym} 820 -370 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 820 -400 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -400 0 0 {name=MIxp_2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l13u lab=gxp}
C {lab_pin.sym} 980 -400 0 0 {name=l14u lab=gxp}
C {lab_pin.sym} 1020 -370 0 0 {name=l15u lab=vss}
C {lab_pin.sym} 1020 -400 0 0 {name=l16u lab=vss}
T {W/L 1/4 holds pin 0.65 to 1.1 V
two equal units for common centroid} 1050 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -240 0 0 {name=MIxn_1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 0 {name=l17 lab=gxn}
C {lab_pin.sym} 780 -240 0 0 {name=l18 lab=gxn}
C {lab_pin.sym} 820 -210 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 -240 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -240 0 0 {name=MIxn_2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 0 {name=l17u lab=gxn}
C {lab_pin.sym} 980 -240 0 0 {name=l18u lab=gxn}
C {lab_pin.sym} 1020 -210 0 0 {name=l19u lab=vss}
C {lab_pin.sym} 1020 -240 0 0 {name=l20u lab=vss}
T {W/L 1/4 holds pin 0.65 to 1.1 V
two equal units for common centroid} 1050 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -80 0 0 {name=MIyp_1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -110 0 0 {name=l21 lab=gyp}
C {lab_pin.sym} 780 -80 0 0 {name=l22 lab=gyp}
C {lab_pin.sym} 820 -50 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 820 -80 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -80 0 0 {name=MIyp_2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -110 0 0 {name=l21u lab=gyp}
C {lab_pin.sym} 980 -80 0 0 {name=l22u lab=gyp}
C {lab_pin.sym} 1020 -50 0 0 {name=l23u lab=vss}
C {lab_pin.sym} 1020 -80 0 0 {name=l24u lab=vss}
T {W/L 1/4 holds pin 0.65 to 1.1 V
two equal units for common centroid} 1050 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 80 0 0 {name=MIyn_1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 50 0 0 {name=l25 lab=gyn}
C {lab_pin.sym} 780 80 0 0 {name=l26 lab=gyn}
C {lab_pin.sym} 820 110 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 820 80 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 80 0 0 {name=MIyn_2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 50 0 0 {name=l25u lab=gyn}
C {lab_pin.sym} 980 80 0 0 {name=l26u lab=gyn}
C {lab_pin.sym} 1020 110 0 0 {name=l27u lab=vss}
C {lab_pin.sym} 1020 80 0 0 {name=l28u lab=vss}
T {W/L 1/4 holds pin 0.65 to 1.1 V
two equal units for common centroid} 1050 20 0 0 0.2 0.2 {}
T {SINKING COPIES} 1520 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -400 0 0 {name=MN1_1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 1580 -400 0 0 {name=l30 lab=gxp}
C {lab_pin.sym} 1620 -370 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1620 -400 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -400 0 0 {name=MN1_2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l29u lab=n1}
C {lab_pin.sym} 1780 -400 0 0 {name=l30u lab=gxp}
C {lab_pin.sym} 1820 -370 0 0 {name=l31u lab=vss}
C {lab_pin.sym} 1820 -400 0 0 {name=l32u lab=vss}
T {unit copy of gxp diode
two equal units for common centroid} 1850 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -240 0 0 {name=MN1c l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 0 {name=l33 lab=rxp}
C {lab_pin.sym} 1580 -240 0 0 {name=l34 lab=ib_core}
C {lab_pin.sym} 1620 -210 0 0 {name=l35 lab=n1}
C {lab_pin.sym} 1620 -240 0 0 {name=l36 lab=vss}
T {cascode, wide for low Vgs} 1700 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -80 0 0 {name=MN2_1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -110 0 0 {name=l37 lab=n2}
C {lab_pin.sym} 1580 -80 0 0 {name=l38 lab=gyp}
C {lab_pin.sym} 1620 -50 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1620 -80 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -80 0 0 {name=MN2_2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -110 0 0 {name=l37u lab=n2}
C {lab_pin.sym} 1780 -80 0 0 {name=l38u lab=gyp}
C {lab_pin.sym} 1820 -50 0 0 {name=l39u lab=vss}
C {lab_pin.sym} 1820 -80 0 0 {name=l40u lab=vss}
T {unit copy of gyp diode
two equal units for common centroid} 1850 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 80 0 0 {name=MN2c l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 50 0 0 {name=l41 lab=ryp}
C {lab_pin.sym} 1580 80 0 0 {name=l42 lab=ib_core}
C {lab_pin.sym} 1620 110 0 0 {name=l43 lab=n2}
C {lab_pin.sym} 1620 80 0 0 {name=l44 lab=vss}
T {cascode, wide for low Vgs} 1700 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 240 0 0 {name=MN3_1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 0 {name=l45 lab=n3}
C {lab_pin.sym} 1580 240 0 0 {name=l46 lab=gyn}
C {lab_pin.sym} 1620 270 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1620 240 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 240 0 0 {name=MN3_2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 210 0 0 {name=l45u lab=n3}
C {lab_pin.sym} 1780 240 0 0 {name=l46u lab=gyn}
C {lab_pin.sym} 1820 270 0 0 {name=l47u lab=vss}
C {lab_pin.sym} 1820 240 0 0 {name=l48u lab=vss}
T {unit copy of gyn diode
two equal units for common centroid} 1850 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=MN3c l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l49 lab=ryn}
C {lab_pin.sym} 1580 400 0 0 {name=l50 lab=ib_core}
C {lab_pin.sym} 1620 430 0 0 {name=l51 lab=n3}
C {lab_pin.sym} 1620 400 0 0 {name=l52 lab=vss}
T {cascode, wide for low Vgs} 1700 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 560 0 0 {name=MN4_1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 530 0 0 {name=l53 lab=n4}
C {lab_pin.sym} 1580 560 0 0 {name=l54 lab=gxn}
C {lab_pin.sym} 1620 590 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1620 560 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 560 0 0 {name=MN4_2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 530 0 0 {name=l53u lab=n4}
C {lab_pin.sym} 1780 560 0 0 {name=l54u lab=gxn}
C {lab_pin.sym} 1820 590 0 0 {name=l55u lab=vss}
C {lab_pin.sym} 1820 560 0 0 {name=l56u lab=vss}
T {unit copy of gxn diode
two equal units for common centroid} 1850 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 720 0 0 {name=MN4c l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 690 0 0 {name=l57 lab=xa}
C {lab_pin.sym} 1580 720 0 0 {name=l58 lab=ib_core}
C {lab_pin.sym} 1620 750 0 0 {name=l59 lab=n4}
C {lab_pin.sym} 1620 720 0 0 {name=l60 lab=vss}
T {cascode, wide for low Vgs} 1700 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 880 0 0 {name=MN5_1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 850 0 0 {name=l61 lab=n5}
C {lab_pin.sym} 1580 880 0 0 {name=l62 lab=gxn}
C {lab_pin.sym} 1620 910 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1620 880 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 880 0 0 {name=MN5_2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 850 0 0 {name=l61u lab=n5}
C {lab_pin.sym} 1780 880 0 0 {name=l62u lab=gxn}
C {lab_pin.sym} 1820 910 0 0 {name=l63u lab=vss}
C {lab_pin.sym} 1820 880 0 0 {name=l64u lab=vss}
T {unit copy of gxn diode
two equal units for common centroid} 1850 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1040 0 0 {name=MN5c l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 0 {name=l65 lab=xb}
C {lab_pin.sym} 1580 1040 0 0 {name=l66 lab=ib_core}
C {lab_pin.sym} 1620 1070 0 0 {name=l67 lab=n5}
C {lab_pin.sym} 1620 1040 0 0 {name=l68 lab=vss}
T {cascode, wide for low Vgs} 1700 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MN6_1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l69 lab=n6}
C {lab_pin.sym} 1580 1200 0 0 {name=l70 lab=gyn}
C {lab_pin.sym} 1620 1230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1200 0 0 {name=MN6_2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l69u lab=n6}
C {lab_pin.sym} 1780 1200 0 0 {name=l70u lab=gyn}
C {lab_pin.sym} 1820 1230 0 0 {name=l71u lab=vss}
C {lab_pin.sym} 1820 1200 0 0 {name=l72u lab=vss}
T {unit copy of gyn diode
two equal units for common centroid} 1850 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1360 0 0 {name=MN6c l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1330 0 0 {name=l73 lab=xa}
C {lab_pin.sym} 1580 1360 0 0 {name=l74 lab=ib_core}
C {lab_pin.sym} 1620 1390 0 0 {name=l75 lab=n6}
C {lab_pin.sym} 1620 1360 0 0 {name=l76 lab=vss}
T {cascode, wide for low Vgs} 1700 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1520 0 0 {name=MN7_1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1490 0 0 {name=l77 lab=n7}
C {lab_pin.sym} 1580 1520 0 0 {name=l78 lab=gyp}
C {lab_pin.sym} 1620 1550 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1620 1520 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1520 0 0 {name=MN7_2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1490 0 0 {name=l77u lab=n7}
C {lab_pin.sym} 1780 1520 0 0 {name=l78u lab=gyp}
C {lab_pin.sym} 1820 1550 0 0 {name=l79u lab=vss}
C {lab_pin.sym} 1820 1520 0 0 {name=l80u lab=vss}
T {unit copy of gyp diode
two equal units for common centroid} 1850 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1680 0 0 {name=MN7c l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1650 0 0 {name=l81 lab=xb}
C {lab_pin.sym} 1580 1680 0 0 {name=l82 lab=ib_core}
C {lab_pin.sym} 1620 1710 0 0 {name=l83 lab=n7}
C {lab_pin.sym} 1620 1680 0 0 {name=l84 lab=vss}
T {cascode, wide for low Vgs} 1700 1620 0 0 0.2 0.2 {}
T {PMOS REFERENCES} 2320 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -400 0 0 {name=MRxp_1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 2380 -400 0 0 {name=l86 lab=rxp}
C {lab_pin.sym} 2420 -370 0 0 {name=l87 lab=rxp}
C {lab_pin.sym} 2420 -400 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -400 0 0 {name=MRxp_2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -430 0 0 {name=l85u lab=vdd}
C {lab_pin.sym} 2580 -400 0 0 {name=l86u lab=rxp}
C {lab_pin.sym} 2620 -370 0 0 {name=l87u lab=rxp}
C {lab_pin.sym} 2620 -400 0 0 {name=l88u lab=vdd}
T {W/L 2, Vdsat 0.21 V at 2 uA
two equal units for common centroid} 2650 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -240 0 0 {name=MRyp_1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -270 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2380 -240 0 0 {name=l90 lab=ryp}
C {lab_pin.sym} 2420 -210 0 0 {name=l91 lab=ryp}
C {lab_pin.sym} 2420 -240 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -240 0 0 {name=MRyp_2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -270 0 0 {name=l89u lab=vdd}
C {lab_pin.sym} 2580 -240 0 0 {name=l90u lab=ryp}
C {lab_pin.sym} 2620 -210 0 0 {name=l91u lab=ryp}
C {lab_pin.sym} 2620 -240 0 0 {name=l92u lab=vdd}
T {W/L 2, Vdsat 0.21 V at 2 uA
two equal units for common centroid} 2650 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -80 0 0 {name=MRyn_1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -110 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 2380 -80 0 0 {name=l94 lab=ryn}
C {lab_pin.sym} 2420 -50 0 0 {name=l95 lab=ryn}
C {lab_pin.sym} 2420 -80 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -80 0 0 {name=MRyn_2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -110 0 0 {name=l93u lab=vdd}
C {lab_pin.sym} 2580 -80 0 0 {name=l94u lab=ryn}
C {lab_pin.sym} 2620 -50 0 0 {name=l95u lab=ryn}
C {lab_pin.sym} 2620 -80 0 0 {name=l96u lab=vdd}
T {W/L 2, Vdsat 0.21 V at 2 uA
two equal units for common centroid} 2650 -140 0 0 0.2 0.2 {}
T {SOURCING COPIES} 3120 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -400 0 0 {name=MP1_1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -430 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 3180 -400 0 0 {name=l98 lab=rxp}
C {lab_pin.sym} 3220 -370 0 0 {name=l99 lab=p1}
C {lab_pin.sym} 3220 -400 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -400 0 0 {name=MP1_2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -430 0 0 {name=l97u lab=vdd}
C {lab_pin.sym} 3380 -400 0 0 {name=l98u lab=rxp}
C {lab_pin.sym} 3420 -370 0 0 {name=l99u lab=p1}
C {lab_pin.sym} 3420 -400 0 0 {name=l100u lab=vdd}
T {sourced copy of rxp
two equal units for common centroid} 3450 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -240 0 0 {name=MP1c l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -270 0 0 {name=l101 lab=p1}
C {lab_pin.sym} 3180 -240 0 0 {name=l102 lab=vcp}
C {lab_pin.sym} 3220 -210 0 0 {name=l103 lab=xa}
C {lab_pin.sym} 3220 -240 0 0 {name=l104 lab=p1}
T {cascode, keeps copy off the loop node swing} 3300 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -80 0 0 {name=MP2_1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -110 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 3180 -80 0 0 {name=l106 lab=rxp}
C {lab_pin.sym} 3220 -50 0 0 {name=l107 lab=p2}
C {lab_pin.sym} 3220 -80 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -80 0 0 {name=MP2_2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -110 0 0 {name=l105u lab=vdd}
C {lab_pin.sym} 3380 -80 0 0 {name=l106u lab=rxp}
C {lab_pin.sym} 3420 -50 0 0 {name=l107u lab=p2}
C {lab_pin.sym} 3420 -80 0 0 {name=l108u lab=vdd}
T {sourced copy of rxp
two equal units for common centroid} 3450 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 80 0 0 {name=MP2c l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 50 0 0 {name=l109 lab=p2}
C {lab_pin.sym} 3180 80 0 0 {name=l110 lab=vcp}
C {lab_pin.sym} 3220 110 0 0 {name=l111 lab=xb}
C {lab_pin.sym} 3220 80 0 0 {name=l112 lab=p2}
T {cascode, keeps copy off the loop node swing} 3300 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 240 0 0 {name=MP3_1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 210 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 3180 240 0 0 {name=l114 lab=ryp}
C {lab_pin.sym} 3220 270 0 0 {name=l115 lab=p3}
C {lab_pin.sym} 3220 240 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 240 0 0 {name=MP3_2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 210 0 0 {name=l113u lab=vdd}
C {lab_pin.sym} 3380 240 0 0 {name=l114u lab=ryp}
C {lab_pin.sym} 3420 270 0 0 {name=l115u lab=p3}
C {lab_pin.sym} 3420 240 0 0 {name=l116u lab=vdd}
T {sourced copy of ryp
two equal units for common centroid} 3450 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 400 0 0 {name=MP3c l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 370 0 0 {name=l117 lab=p3}
C {lab_pin.sym} 3180 400 0 0 {name=l118 lab=vcp}
C {lab_pin.sym} 3220 430 0 0 {name=l119 lab=xa}
C {lab_pin.sym} 3220 400 0 0 {name=l120 lab=p3}
T {cascode, keeps copy off the loop node swing} 3300 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 560 0 0 {name=MP4_1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 530 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 3180 560 0 0 {name=l122 lab=ryn}
C {lab_pin.sym} 3220 590 0 0 {name=l123 lab=p4}
C {lab_pin.sym} 3220 560 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 560 0 0 {name=MP4_2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 530 0 0 {name=l121u lab=vdd}
C {lab_pin.sym} 3380 560 0 0 {name=l122u lab=ryn}
C {lab_pin.sym} 3420 590 0 0 {name=l123u lab=p4}
C {lab_pin.sym} 3420 560 0 0 {name=l124u lab=vdd}
T {sourced copy of ryn
two equal units for common centroid} 3450 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 720 0 0 {name=MP4c l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 690 0 0 {name=l125 lab=p4}
C {lab_pin.sym} 3180 720 0 0 {name=l126 lab=vcp}
C {lab_pin.sym} 3220 750 0 0 {name=l127 lab=xb}
C {lab_pin.sym} 3220 720 0 0 {name=l128 lab=p4}
T {cascode, keeps copy off the loop node swing} 3300 660 0 0 0.2 0.2 {}
T {LOOP A} 3920 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -400 0 0 {name=MDa_1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -430 0 0 {name=l129 lab=ibias_a}
C {lab_pin.sym} 3980 -400 0 0 {name=l130 lab=ibias_a}
C {lab_pin.sym} 4020 -370 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 4020 -400 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -400 0 0 {name=MDa_2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -430 0 0 {name=l129u lab=ibias_a}
C {lab_pin.sym} 4180 -400 0 0 {name=l130u lab=ibias_a}
C {lab_pin.sym} 4220 -370 0 0 {name=l131u lab=vss}
C {lab_pin.sym} 4220 -400 0 0 {name=l132u lab=vss}
T {Ibias diode, W/L 1/2, pin near 0.9 V
two equal units for common centroid} 4250 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -240 0 0 {name=MSa_1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -270 0 0 {name=l133 lab=nba}
C {lab_pin.sym} 3980 -240 0 0 {name=l134 lab=ibias_a}
C {lab_pin.sym} 4020 -210 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 4020 -240 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -240 0 0 {name=MSa_2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -270 0 0 {name=l133u lab=nba}
C {lab_pin.sym} 4180 -240 0 0 {name=l134u lab=ibias_a}
C {lab_pin.sym} 4220 -210 0 0 {name=l135u lab=vss}
C {lab_pin.sym} 4220 -240 0 0 {name=l136u lab=vss}
T {Ibias into the stack, Vdsat 0.2 V at trim top
two equal units for common centroid} 4250 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -80 0 0 {name=M3a_1 l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -110 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 3980 -80 0 0 {name=l138 lab=na1}
C {lab_pin.sym} 4020 -50 0 0 {name=l139 lab=na1}
C {lab_pin.sym} 4020 -80 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -80 0 0 {name=M3a_2 l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -110 0 0 {name=l137u lab=vdd}
C {lab_pin.sym} 4180 -80 0 0 {name=l138u lab=na1}
C {lab_pin.sym} 4220 -50 0 0 {name=l139u lab=na1}
C {lab_pin.sym} 4220 -80 0 0 {name=l140u lab=vdd}
T {stack, L=8u for square law, W/L 0.375 keeps 0.4 uA in strong inversion
two equal units for common centroid} 4250 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 80 0 0 {name=M4a_1 l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 50 0 0 {name=l141 lab=na1}
C {lab_pin.sym} 3980 80 0 0 {name=l142 lab=nba}
C {lab_pin.sym} 4020 110 0 0 {name=l143 lab=nba}
C {lab_pin.sym} 4020 80 0 0 {name=l144 lab=na1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 80 0 0 {name=M4a_2 l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 50 0 0 {name=l141u lab=na1}
C {lab_pin.sym} 4180 80 0 0 {name=l142u lab=nba}
C {lab_pin.sym} 4220 110 0 0 {name=l143u lab=nba}
C {lab_pin.sym} 4220 80 0 0 {name=l144u lab=na1}
T {stack, bulk at source, L=8u for square law, W/L 0.375 keeps 0.4 uA in strong inversion
two equal units for common centroid} 4250 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 240 0 0 {name=M1a_1 l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 210 0 0 {name=l145 lab=xa}
C {lab_pin.sym} 3980 240 0 0 {name=l146 lab=nba}
C {lab_pin.sym} 4020 270 0 0 {name=l147 lab=oa}
C {lab_pin.sym} 4020 240 0 0 {name=l148 lab=xa}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 240 0 0 {name=M1a_2 l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 210 0 0 {name=l145u lab=xa}
C {lab_pin.sym} 4180 240 0 0 {name=l146u lab=nba}
C {lab_pin.sym} 4220 270 0 0 {name=l147u lab=oa}
C {lab_pin.sym} 4220 240 0 0 {name=l148u lab=xa}
T {loop, bulk at source, L=8u for square law, W/L 0.375 keeps 0.4 uA in strong inversion
two equal units for common centroid} 4250 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 400 0 0 {name=M2a_1 l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 370 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 3980 400 0 0 {name=l150 lab=xa}
C {lab_pin.sym} 4020 430 0 0 {name=l151 lab=xa}
C {lab_pin.sym} 4020 400 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 400 0 0 {name=M2a_2 l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 370 0 0 {name=l149u lab=vdd}
C {lab_pin.sym} 4180 400 0 0 {name=l150u lab=xa}
C {lab_pin.sym} 4220 430 0 0 {name=l151u lab=xa}
C {lab_pin.sym} 4220 400 0 0 {name=l152u lab=vdd}
T {loop diode, L=8u for square law, W/L 0.375 keeps 0.4 uA in strong inversion
two equal units for common centroid} 4250 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 560 0 0 {name=MCa_1 l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 530 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 3980 560 0 0 {name=l154 lab=xa}
C {lab_pin.sym} 4020 590 0 0 {name=l155 lab=ca}
C {lab_pin.sym} 4020 560 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 560 0 0 {name=MCa_2 l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 530 0 0 {name=l153u lab=vdd}
C {lab_pin.sym} 4180 560 0 0 {name=l154u lab=xa}
C {lab_pin.sym} 4220 590 0 0 {name=l155u lab=ca}
C {lab_pin.sym} 4220 560 0 0 {name=l156u lab=vdd}
T {copy of M2a into the sum
two equal units for common centroid} 4250 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 720 0 0 {name=MKa_1 l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 690 0 0 {name=l157 lab=ca}
C {lab_pin.sym} 3980 720 0 0 {name=l158 lab=nba}
C {lab_pin.sym} 4020 750 0 0 {name=l159 lab=oa}
C {lab_pin.sym} 4020 720 0 0 {name=l160 lab=ca}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 720 0 0 {name=MKa_2 l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 690 0 0 {name=l157u lab=ca}
C {lab_pin.sym} 4180 720 0 0 {name=l158u lab=nba}
C {lab_pin.sym} 4220 750 0 0 {name=l159u lab=oa}
C {lab_pin.sym} 4220 720 0 0 {name=l160u lab=ca}
T {gate on nba puts MCa drain near xa
two equal units for common centroid} 4250 660 0 0 0.2 0.2 {}
T {LOOP B} 5520 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 -400 0 0 {name=MDb_1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -430 0 0 {name=l161 lab=ibias_b}
C {lab_pin.sym} 5580 -400 0 0 {name=l162 lab=ibias_b}
C {lab_pin.sym} 5620 -370 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 5620 -400 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 -400 0 0 {name=MDb_2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 -430 0 0 {name=l161u lab=ibias_b}
C {lab_pin.sym} 5780 -400 0 0 {name=l162u lab=ibias_b}
C {lab_pin.sym} 5820 -370 0 0 {name=l163u lab=vss}
C {lab_pin.sym} 5820 -400 0 0 {name=l164u lab=vss}
T {Ibias diode, W/L 1/2, pin near 0.9 V
two equal units for common centroid} 5850 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 -240 0 0 {name=MSb_1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -270 0 0 {name=l165 lab=nbb}
C {lab_pin.sym} 5580 -240 0 0 {name=l166 lab=ibias_b}
C {lab_pin.sym} 5620 -210 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 5620 -240 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 -240 0 0 {name=MSb_2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 -270 0 0 {name=l165u lab=nbb}
C {lab_pin.sym} 5780 -240 0 0 {name=l166u lab=ibias_b}
C {lab_pin.sym} 5820 -210 0 0 {name=l167u lab=vss}
C {lab_pin.sym} 5820 -240 0 0 {name=l168u lab=vss}
T {Ibias into the stack, Vdsat 0.2 V at trim top
two equal units for common centroid} 5850 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -80 0 0 {name=M3b_1 l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -110 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 5580 -80 0 0 {name=l170 lab=nb1}
C {lab_pin.sym} 5620 -50 0 0 {name=l171 lab=nb1}
C {lab_pin.sym} 5620 -80 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 -80 0 0 {name=M3b_2 l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 -110 0 0 {name=l169u lab=vdd}
C {lab_pin.sym} 5780 -80 0 0 {name=l170u lab=nb1}
C {lab_pin.sym} 5820 -50 0 0 {name=l171u lab=nb1}
C {lab_pin.sym} 5820 -80 0 0 {name=l172u lab=vdd}
T {stack, L=8u for square law, W/L 0.375 keeps 0.4 uA in strong inversion
two equal units for common centroid} 5850 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 80 0 0 {name=M4b_1 l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 50 0 0 {name=l173 lab=nb1}
C {lab_pin.sym} 5580 80 0 0 {name=l174 lab=nbb}
C {lab_pin.sym} 5620 110 0 0 {name=l175 lab=nbb}
C {lab_pin.sym} 5620 80 0 0 {name=l176 lab=nb1}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 80 0 0 {name=M4b_2 l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 50 0 0 {name=l173u lab=nb1}
C {lab_pin.sym} 5780 80 0 0 {name=l174u lab=nbb}
C {lab_pin.sym} 5820 110 0 0 {name=l175u lab=nbb}
C {lab_pin.sym} 5820 80 0 0 {name=l176u lab=nb1}
T {stack, bulk at source, L=8u for square law, W/L 0.375 keeps 0.4 uA in strong inversion
two equal units for common centroid} 5850 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 240 0 0 {name=M1b_1 l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 210 0 0 {name=l177 lab=xb}
C {lab_pin.sym} 5580 240 0 0 {name=l178 lab=nbb}
C {lab_pin.sym} 5620 270 0 0 {name=l179 lab=ob}
C {lab_pin.sym} 5620 240 0 0 {name=l180 lab=xb}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 240 0 0 {name=M1b_2 l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 210 0 0 {name=l177u lab=xb}
C {lab_pin.sym} 5780 240 0 0 {name=l178u lab=nbb}
C {lab_pin.sym} 5820 270 0 0 {name=l179u lab=ob}
C {lab_pin.sym} 5820 240 0 0 {name=l180u lab=xb}
T {loop, bulk at source, L=8u for square law, W/L 0.375 keeps 0.4 uA in strong inversion
two equal units for common centroid} 5850 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 400 0 0 {name=M2b_1 l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 370 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 5580 400 0 0 {name=l182 lab=xb}
C {lab_pin.sym} 5620 430 0 0 {name=l183 lab=xb}
C {lab_pin.sym} 5620 400 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 400 0 0 {name=M2b_2 l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 370 0 0 {name=l181u lab=vdd}
C {lab_pin.sym} 5780 400 0 0 {name=l182u lab=xb}
C {lab_pin.sym} 5820 430 0 0 {name=l183u lab=xb}
C {lab_pin.sym} 5820 400 0 0 {name=l184u lab=vdd}
T {loop diode, L=8u for square law, W/L 0.375 keeps 0.4 uA in strong inversion
two equal units for common centroid} 5850 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 560 0 0 {name=MCb_1 l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 530 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 5580 560 0 0 {name=l186 lab=xb}
C {lab_pin.sym} 5620 590 0 0 {name=l187 lab=cb}
C {lab_pin.sym} 5620 560 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 560 0 0 {name=MCb_2 l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 530 0 0 {name=l185u lab=vdd}
C {lab_pin.sym} 5780 560 0 0 {name=l186u lab=xb}
C {lab_pin.sym} 5820 590 0 0 {name=l187u lab=cb}
C {lab_pin.sym} 5820 560 0 0 {name=l188u lab=vdd}
T {copy of M2b into the sum
two equal units for common centroid} 5850 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 720 0 0 {name=MKb_1 l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 690 0 0 {name=l189 lab=cb}
C {lab_pin.sym} 5580 720 0 0 {name=l190 lab=nbb}
C {lab_pin.sym} 5620 750 0 0 {name=l191 lab=ob}
C {lab_pin.sym} 5620 720 0 0 {name=l192 lab=cb}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 720 0 0 {name=MKb_2 l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 690 0 0 {name=l189u lab=cb}
C {lab_pin.sym} 5780 720 0 0 {name=l190u lab=nbb}
C {lab_pin.sym} 5820 750 0 0 {name=l191u lab=ob}
C {lab_pin.sym} 5820 720 0 0 {name=l192u lab=cb}
T {gate on nbb puts MCb drain near xb
two equal units for common centroid} 5850 660 0 0 0.2 0.2 {}
T {OUTPUT A} 4720 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 -400 0 0 {name=MOac l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -430 0 0 {name=l193 lab=oa}
C {lab_pin.sym} 4780 -400 0 0 {name=l194 lab=ib_core}
C {lab_pin.sym} 4820 -370 0 0 {name=l195 lab=sa}
C {lab_pin.sym} 4820 -400 0 0 {name=l196 lab=vss}
T {input cascode matches copy Vds} 4900 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 -240 0 0 {name=MOa_1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -270 0 0 {name=l197 lab=sa}
C {lab_pin.sym} 4780 -240 0 0 {name=l198 lab=oa}
C {lab_pin.sym} 4820 -210 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 4820 -240 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 -240 0 0 {name=MOa_2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -270 0 0 {name=l197u lab=sa}
C {lab_pin.sym} 4980 -240 0 0 {name=l198u lab=oa}
C {lab_pin.sym} 5020 -210 0 0 {name=l199u lab=vss}
C {lab_pin.sym} 5020 -240 0 0 {name=l200u lab=vss}
T {sum mirror, Vdsat 0.24 V at 4 uA
two equal units for common centroid} 5050 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 -80 0 0 {name=MOa1_1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -110 0 0 {name=l201 lab=sa1}
C {lab_pin.sym} 4780 -80 0 0 {name=l202 lab=oa}
C {lab_pin.sym} 4820 -50 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 4820 -80 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 -80 0 0 {name=MOa1_2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -110 0 0 {name=l201u lab=sa1}
C {lab_pin.sym} 4980 -80 0 0 {name=l202u lab=oa}
C {lab_pin.sym} 5020 -50 0 0 {name=l203u lab=vss}
C {lab_pin.sym} 5020 -80 0 0 {name=l204u lab=vss}
T {copy sunk at ion
two equal units for common centroid} 5050 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 80 0 0 {name=MOa1c l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 50 0 0 {name=l205 lab=ion}
C {lab_pin.sym} 4780 80 0 0 {name=l206 lab=ib_core}
C {lab_pin.sym} 4820 110 0 0 {name=l207 lab=sa1}
C {lab_pin.sym} 4820 80 0 0 {name=l208 lab=vss}
T {output cascode} 4900 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 240 0 0 {name=MOa2_1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 210 0 0 {name=l209 lab=sa2}
C {lab_pin.sym} 4780 240 0 0 {name=l210 lab=oa}
C {lab_pin.sym} 4820 270 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 4820 240 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 240 0 0 {name=MOa2_2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 210 0 0 {name=l209u lab=sa2}
C {lab_pin.sym} 4980 240 0 0 {name=l210u lab=oa}
C {lab_pin.sym} 5020 270 0 0 {name=l211u lab=vss}
C {lab_pin.sym} 5020 240 0 0 {name=l212u lab=vss}
T {copy into PMOS reference
two equal units for common centroid} 5050 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 400 0 0 {name=MOa2c l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 370 0 0 {name=l213 lab=ra}
C {lab_pin.sym} 4780 400 0 0 {name=l214 lab=ib_core}
C {lab_pin.sym} 4820 430 0 0 {name=l215 lab=sa2}
C {lab_pin.sym} 4820 400 0 0 {name=l216 lab=vss}
T {cascode} 4900 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 560 0 0 {name=MRa_1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 530 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 4780 560 0 0 {name=l218 lab=ra}
C {lab_pin.sym} 4820 590 0 0 {name=l219 lab=ra}
C {lab_pin.sym} 4820 560 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 560 0 0 {name=MRa_2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 530 0 0 {name=l217u lab=vdd}
C {lab_pin.sym} 4980 560 0 0 {name=l218u lab=ra}
C {lab_pin.sym} 5020 590 0 0 {name=l219u lab=ra}
C {lab_pin.sym} 5020 560 0 0 {name=l220u lab=vdd}
T {W/L 2, Vdsat 0.24 V at 4 uA
two equal units for common centroid} 5050 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 720 0 0 {name=MQa_1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 690 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 4780 720 0 0 {name=l222 lab=ra}
C {lab_pin.sym} 4820 750 0 0 {name=l223 lab=qa}
C {lab_pin.sym} 4820 720 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 720 0 0 {name=MQa_2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 690 0 0 {name=l221u lab=vdd}
C {lab_pin.sym} 4980 720 0 0 {name=l222u lab=ra}
C {lab_pin.sym} 5020 750 0 0 {name=l223u lab=qa}
C {lab_pin.sym} 5020 720 0 0 {name=l224u lab=vdd}
T {copy sourced at iop
two equal units for common centroid} 5050 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 880 0 0 {name=MQac l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 850 0 0 {name=l225 lab=qa}
C {lab_pin.sym} 4780 880 0 0 {name=l226 lab=vcp}
C {lab_pin.sym} 4820 910 0 0 {name=l227 lab=iop}
C {lab_pin.sym} 4820 880 0 0 {name=l228 lab=qa}
T {output cascode} 4900 820 0 0 0.2 0.2 {}
T {OUTPUT B} 6320 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6400 -400 0 0 {name=MObc l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6420 -430 0 0 {name=l229 lab=ob}
C {lab_pin.sym} 6380 -400 0 0 {name=l230 lab=ib_core}
C {lab_pin.sym} 6420 -370 0 0 {name=l231 lab=sb}
C {lab_pin.sym} 6420 -400 0 0 {name=l232 lab=vss}
T {input cascode matches copy Vds} 6500 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6400 -240 0 0 {name=MOb_1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6420 -270 0 0 {name=l233 lab=sb}
C {lab_pin.sym} 6380 -240 0 0 {name=l234 lab=ob}
C {lab_pin.sym} 6420 -210 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 6420 -240 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 6600 -240 0 0 {name=MOb_2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 -270 0 0 {name=l233u lab=sb}
C {lab_pin.sym} 6580 -240 0 0 {name=l234u lab=ob}
C {lab_pin.sym} 6620 -210 0 0 {name=l235u lab=vss}
C {lab_pin.sym} 6620 -240 0 0 {name=l236u lab=vss}
T {sum mirror, Vdsat 0.24 V at 4 uA
two equal units for common centroid} 6650 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6400 -80 0 0 {name=MOb1_1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6420 -110 0 0 {name=l237 lab=sb1}
C {lab_pin.sym} 6380 -80 0 0 {name=l238 lab=ob}
C {lab_pin.sym} 6420 -50 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 6420 -80 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 6600 -80 0 0 {name=MOb1_2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 -110 0 0 {name=l237u lab=sb1}
C {lab_pin.sym} 6580 -80 0 0 {name=l238u lab=ob}
C {lab_pin.sym} 6620 -50 0 0 {name=l239u lab=vss}
C {lab_pin.sym} 6620 -80 0 0 {name=l240u lab=vss}
T {copy sunk at iop
two equal units for common centroid} 6650 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6400 80 0 0 {name=MOb1c l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6420 50 0 0 {name=l241 lab=iop}
C {lab_pin.sym} 6380 80 0 0 {name=l242 lab=ib_core}
C {lab_pin.sym} 6420 110 0 0 {name=l243 lab=sb1}
C {lab_pin.sym} 6420 80 0 0 {name=l244 lab=vss}
T {output cascode} 6500 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6400 240 0 0 {name=MOb2_1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6420 210 0 0 {name=l245 lab=sb2}
C {lab_pin.sym} 6380 240 0 0 {name=l246 lab=ob}
C {lab_pin.sym} 6420 270 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 6420 240 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 6600 240 0 0 {name=MOb2_2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 210 0 0 {name=l245u lab=sb2}
C {lab_pin.sym} 6580 240 0 0 {name=l246u lab=ob}
C {lab_pin.sym} 6620 270 0 0 {name=l247u lab=vss}
C {lab_pin.sym} 6620 240 0 0 {name=l248u lab=vss}
T {copy into PMOS reference
two equal units for common centroid} 6650 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6400 400 0 0 {name=MOb2c l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6420 370 0 0 {name=l249 lab=rb}
C {lab_pin.sym} 6380 400 0 0 {name=l250 lab=ib_core}
C {lab_pin.sym} 6420 430 0 0 {name=l251 lab=sb2}
C {lab_pin.sym} 6420 400 0 0 {name=l252 lab=vss}
T {cascode} 6500 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 560 0 0 {name=MRb_1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 530 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 6380 560 0 0 {name=l254 lab=rb}
C {lab_pin.sym} 6420 590 0 0 {name=l255 lab=rb}
C {lab_pin.sym} 6420 560 0 0 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 6600 560 0 0 {name=MRb_2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6620 530 0 0 {name=l253u lab=vdd}
C {lab_pin.sym} 6580 560 0 0 {name=l254u lab=rb}
C {lab_pin.sym} 6620 590 0 0 {name=l255u lab=rb}
C {lab_pin.sym} 6620 560 0 0 {name=l256u lab=vdd}
T {W/L 2, Vdsat 0.24 V at 4 uA
two equal units for common centroid} 6650 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 720 0 0 {name=MQb_1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 690 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 6380 720 0 0 {name=l258 lab=rb}
C {lab_pin.sym} 6420 750 0 0 {name=l259 lab=qb}
C {lab_pin.sym} 6420 720 0 0 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 6600 720 0 0 {name=MQb_2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6620 690 0 0 {name=l257u lab=vdd}
C {lab_pin.sym} 6580 720 0 0 {name=l258u lab=rb}
C {lab_pin.sym} 6620 750 0 0 {name=l259u lab=qb}
C {lab_pin.sym} 6620 720 0 0 {name=l260u lab=vdd}
T {copy sourced at ion
two equal units for common centroid} 6650 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 880 0 0 {name=MQbc l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 850 0 0 {name=l261 lab=qb}
C {lab_pin.sym} 6380 880 0 0 {name=l262 lab=vcp}
C {lab_pin.sym} 6420 910 0 0 {name=l263 lab=ion}
C {lab_pin.sym} 6420 880 0 0 {name=l264 lab=qb}
T {output cascode} 6500 820 0 0 0.2 0.2 {}
T {Loop W/L 0.375 balances moderate inversion at 0.4 uA against mobility reduction at 3.6 uA.
W/L 0.25 or 1 gives two to three times the core nonlinearity.
L is 8u rather than 16u because M1 and MK trade about 90 fC of gate charge with nba at each
chopping edge, and the stack diodes, near 0.8 V of overdrive, took 220 ns to recover it.} 3920 -620 0 0 0.25 0.25 {}
