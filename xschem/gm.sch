v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=inp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=inn}
C {iopin.sym} -200 160 0 0 {name=p5 lab=ib}
C {iopin.sym} -200 200 0 0 {name=p6 lab=gxp}
C {iopin.sym} -200 240 0 0 {name=p7 lab=gxn}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1P_1 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=fp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=xp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=xp}
T {input follower, 2 units of 5/1 interdigitated with M1N, together W=10u to keep Vsg near Vth for headroom, own n-well on its source} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2P_1 l=3u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=xp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=yp}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {feedback source for I0 + Igx, 2 units of 1.5/3 in the common-centroid array with M3P, M2N, M3N} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M3P_1 l=3u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=gxp}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=yp}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {output copy, 2 units as M2P} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M4P_1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=fp}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {fold sink 1.8 uA, 3 units of 0.6 uA} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M5P l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=yp}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=fp}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {fold cascode 0.6 uA, L=1u keeps Vgs low} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M6P l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=yp}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {0.6 uA load of the gain node, 1 unit} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 260 0 0 {name=M1N_1 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l31 lab=fn}
C {lab_pin.sym} 280 260 0 0 {name=l32 lab=inn}
C {lab_pin.sym} 320 230 0 0 {name=l33 lab=xn}
C {lab_pin.sym} 320 260 0 0 {name=l34 lab=xn}
T {input follower, 2 units of 5/1 interdigitated with M1P, together W=10u to keep Vsg near Vth for headroom, own n-well on its source} 340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 260 0 0 {name=M2N_1 l=3u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l35 lab=xn}
C {lab_pin.sym} 580 260 0 0 {name=l36 lab=yn}
C {lab_pin.sym} 620 230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 620 260 0 0 {name=l38 lab=vdd}
T {feedback source for I0 + Igx, 2 units of 1.5/3 in the common-centroid array with M3N, M2P, M3P} 640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 260 0 0 {name=M3N_1 l=3u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 0 {name=l39 lab=gxn}
C {lab_pin.sym} 880 260 0 0 {name=l40 lab=yn}
C {lab_pin.sym} 920 230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 920 260 0 0 {name=l42 lab=vdd}
T {output copy, 2 units as M2N} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=M4N_1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l43 lab=fn}
C {lab_pin.sym} 1180 260 0 0 {name=l44 lab=nb}
C {lab_pin.sym} 1220 290 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1220 260 0 0 {name=l46 lab=vss}
T {fold sink 1.8 uA, 3 units of 0.6 uA} 1240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 260 0 0 {name=M5N l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l47 lab=yn}
C {lab_pin.sym} 1480 260 0 0 {name=l48 lab=ib}
C {lab_pin.sym} 1520 290 0 0 {name=l49 lab=fn}
C {lab_pin.sym} 1520 260 0 0 {name=l50 lab=vss}
T {fold cascode 0.6 uA, L=1u keeps Vgs low} 1540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 260 0 0 {name=M6N l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l51 lab=yn}
C {lab_pin.sym} 1780 260 0 0 {name=l52 lab=pb}
C {lab_pin.sym} 1820 230 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1820 260 0 0 {name=l54 lab=vdd}
T {0.6 uA load of the gain node, 1 unit} 1840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 520 0 0 {name=RX1 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 490 0 0 {name=l1041 lab=xp}
C {lab_pin.sym} 600 550 0 0 {name=l1042 lab=rx1}
T {Rx 62.5k, 5 units in series of the macro rppd segment w 0.5 l 24.34 um b 0 (12.5k at tt)} 640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 520 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l63 lab=ib}
C {lab_pin.sym} 880 520 0 0 {name=l64 lab=ib}
C {lab_pin.sym} 920 550 0 0 {name=l65 lab=nb}
C {lab_pin.sym} 920 520 0 0 {name=l66 lab=vss}
T {cascode reference, sized as M5 at twice its current} 940 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=M8_1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=l67 lab=nb}
C {lab_pin.sym} 1180 520 0 0 {name=l68 lab=nb}
C {lab_pin.sym} 1220 550 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1220 520 0 0 {name=l70 lab=vss}
T {ib diode 1.2 uA, 2 units} 1240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 520 0 0 {name=M9 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 0 {name=l71 lab=pb}
C {lab_pin.sym} 1480 520 0 0 {name=l72 lab=nb}
C {lab_pin.sym} 1520 550 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1520 520 0 0 {name=l74 lab=vss}
T {0.6 uA for the PMOS load reference, 1 unit} 1540 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 520 0 0 {name=M10 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 550 0 0 {name=l75 lab=pb}
C {lab_pin.sym} 1780 520 0 0 {name=l76 lab=pb}
C {lab_pin.sym} 1820 490 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1820 520 0 0 {name=l78 lab=vdd}
T {PMOS load reference diode, 1 unit} 1840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=M1P_2 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l1001 lab=fp}
C {lab_pin.sym} -20 1100 0 0 {name=l1002 lab=inp}
C {lab_pin.sym} 20 1070 0 0 {name=l1003 lab=xp}
C {lab_pin.sym} 20 1100 0 0 {name=l1004 lab=xp}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1100 0 0 {name=M2P_2 l=3u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1130 0 0 {name=l1005 lab=xp}
C {lab_pin.sym} 280 1100 0 0 {name=l1006 lab=yp}
C {lab_pin.sym} 320 1070 0 0 {name=l1007 lab=vdd}
C {lab_pin.sym} 320 1100 0 0 {name=l1008 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1100 0 0 {name=M3P_2 l=3u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1130 0 0 {name=l1009 lab=gxp}
C {lab_pin.sym} 580 1100 0 0 {name=l1010 lab=yp}
C {lab_pin.sym} 620 1070 0 0 {name=l1011 lab=vdd}
C {lab_pin.sym} 620 1100 0 0 {name=l1012 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1100 0 0 {name=M4P_2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l1013 lab=fp}
C {lab_pin.sym} 880 1100 0 0 {name=l1014 lab=nb}
C {lab_pin.sym} 920 1130 0 0 {name=l1015 lab=vss}
C {lab_pin.sym} 920 1100 0 0 {name=l1016 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2200 0 0 {name=M4P_3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2170 0 0 {name=l1017 lab=fp}
C {lab_pin.sym} 880 2200 0 0 {name=l1018 lab=nb}
C {lab_pin.sym} 920 2230 0 0 {name=l1019 lab=vss}
C {lab_pin.sym} 920 2200 0 0 {name=l1020 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1360 0 0 {name=M1N_2 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1390 0 0 {name=l1021 lab=fn}
C {lab_pin.sym} 280 1360 0 0 {name=l1022 lab=inn}
C {lab_pin.sym} 320 1330 0 0 {name=l1023 lab=xn}
C {lab_pin.sym} 320 1360 0 0 {name=l1024 lab=xn}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1360 0 0 {name=M2N_2 l=3u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1390 0 0 {name=l1025 lab=xn}
C {lab_pin.sym} 580 1360 0 0 {name=l1026 lab=yn}
C {lab_pin.sym} 620 1330 0 0 {name=l1027 lab=vdd}
C {lab_pin.sym} 620 1360 0 0 {name=l1028 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1360 0 0 {name=M3N_2 l=3u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1390 0 0 {name=l1029 lab=gxn}
C {lab_pin.sym} 880 1360 0 0 {name=l1030 lab=yn}
C {lab_pin.sym} 920 1330 0 0 {name=l1031 lab=vdd}
C {lab_pin.sym} 920 1360 0 0 {name=l1032 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1360 0 0 {name=M4N_2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 0 {name=l1033 lab=fn}
C {lab_pin.sym} 1180 1360 0 0 {name=l1034 lab=nb}
C {lab_pin.sym} 1220 1390 0 0 {name=l1035 lab=vss}
C {lab_pin.sym} 1220 1360 0 0 {name=l1036 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2460 0 0 {name=M4N_3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2430 0 0 {name=l1037 lab=fn}
C {lab_pin.sym} 1180 2460 0 0 {name=l1038 lab=nb}
C {lab_pin.sym} 1220 2490 0 0 {name=l1039 lab=vss}
C {lab_pin.sym} 1220 2460 0 0 {name=l1040 lab=vss}
C {sg13g2_pr/rppd.sym} 100 3300 0 0 {name=RX2 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 3270 0 0 {name=l1043 lab=rx1}
C {lab_pin.sym} 100 3330 0 0 {name=l1044 lab=rx2}
C {sg13g2_pr/rppd.sym} 200 3300 0 0 {name=RX3 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 3270 0 0 {name=l1045 lab=rx2}
C {lab_pin.sym} 200 3330 0 0 {name=l1046 lab=rx3}
C {sg13g2_pr/rppd.sym} 300 3300 0 0 {name=RX4 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 3270 0 0 {name=l1047 lab=rx3}
C {lab_pin.sym} 300 3330 0 0 {name=l1048 lab=rx4}
C {sg13g2_pr/rppd.sym} 400 3300 0 0 {name=RX5 w=0.5e-6 l=24.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 3270 0 0 {name=l1049 lab=rx4}
C {lab_pin.sym} 400 3330 0 0 {name=l1050 lab=xn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1620 0 0 {name=M8_2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1590 0 0 {name=l1051 lab=nb}
C {lab_pin.sym} 1180 1620 0 0 {name=l1052 lab=nb}
C {lab_pin.sym} 1220 1650 0 0 {name=l1053 lab=vss}
C {lab_pin.sym} 1220 1620 0 0 {name=l1054 lab=vss}
