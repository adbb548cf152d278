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
C {iopin.sym} -400 -440 0 0 {name=p5 lab=hold}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=p1}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=p1b}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=p2}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=p2b}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MNHA w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=ha}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=hold}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {hold level shifter, sized as MNA so both paths have the same delay} 1080 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MNHB w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=hb}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=vdig}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=hold}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
T {as MNB} 1340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPHA w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=hb}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=ha}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {weak latch load} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 200 0 0 {name=MPHB w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=ha}
C {lab_pin.sym} 280 230 0 0 {name=l31 lab=hb}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=vdd}
T {weak latch load} 300 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=MNU1a w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l33 lab=u1}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=a}
C {lab_pin.sym} 540 230 0 0 {name=l35 lab=m1}
C {lab_pin.sym} 540 200 0 0 {name=l36 lab=vss}
T {u1 = c or hold, which keeps the phase gates two high} 560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=MNU1h w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l37 lab=m1}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=ha}
C {lab_pin.sym} 800 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l40 lab=vss}
T {twice the inverter width for the two-high stack} 820 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=MPU1a w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=a}
C {lab_pin.sym} 1060 230 0 0 {name=l43 lab=u1}
C {lab_pin.sym} 1060 200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 200 0 0 {name=MPU1h w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=ha}
C {lab_pin.sym} 1320 230 0 0 {name=l47 lab=u1}
C {lab_pin.sym} 1320 200 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNU2b w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=u2}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=b}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=m2}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
T {u2 = not c or hold} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 400 0 0 {name=MNU2h w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l53 lab=m2}
C {lab_pin.sym} 240 400 0 0 {name=l54 lab=ha}
C {lab_pin.sym} 280 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l56 lab=vss}
T {twice the inverter width for the two-high stack} 300 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 400 0 0 {name=MPU2b w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 500 400 0 0 {name=l58 lab=b}
C {lab_pin.sym} 540 430 0 0 {name=l59 lab=u2}
C {lab_pin.sym} 540 400 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 400 0 0 {name=MPU2h w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 760 400 0 0 {name=l62 lab=ha}
C {lab_pin.sym} 800 430 0 0 {name=l63 lab=u2}
C {lab_pin.sym} 800 400 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 400 0 0 {name=MNP1u w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l65 lab=n1}
C {lab_pin.sym} 1020 400 0 0 {name=l66 lab=u1}
C {lab_pin.sym} 1060 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1060 400 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 400 0 0 {name=MNP1r w=0.3u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l69 lab=n1}
C {lab_pin.sym} 1280 400 0 0 {name=l70 lab=r2}
C {lab_pin.sym} 1320 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l72 lab=vss}
T {weak, so the slow r2 edge draws little crowbar current} 1340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPP1u w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=s1}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=u1}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=n1}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vdd}
T {below the RC-gated PMOS, so a hold edge never leaves s1 to discharge into n1} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 600 0 0 {name=MPP1r w=0.5u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 240 600 0 0 {name=l78 lab=r2}
C {lab_pin.sym} 280 630 0 0 {name=l79 lab=s1}
C {lab_pin.sym} 280 600 0 0 {name=l80 lab=vdd}
T {as weak as MNP1r, so neither pull can move n1 far in one Newton step while r2 is mid-rail} 300 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 600 0 0 {name=MNP2u w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l81 lab=n2}
C {lab_pin.sym} 500 600 0 0 {name=l82 lab=u2}
C {lab_pin.sym} 540 630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 600 0 0 {name=MNP2r w=0.3u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l85 lab=n2}
C {lab_pin.sym} 760 600 0 0 {name=l86 lab=r1}
C {lab_pin.sym} 800 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 800 600 0 0 {name=l88 lab=vss}
T {weak, so the slow r1 edge draws little crowbar current} 820 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 600 0 0 {name=MPP2u w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l89 lab=s2}
C {lab_pin.sym} 1020 600 0 0 {name=l90 lab=u2}
C {lab_pin.sym} 1060 630 0 0 {name=l91 lab=n2}
C {lab_pin.sym} 1060 600 0 0 {name=l92 lab=vdd}
T {below the RC-gated PMOS, so a hold edge never leaves s2 to discharge into n2} 1080 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 600 0 0 {name=MPP2r w=0.5u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1280 600 0 0 {name=l94 lab=r1}
C {lab_pin.sym} 1320 630 0 0 {name=l95 lab=s2}
C {lab_pin.sym} 1320 600 0 0 {name=l96 lab=vdd}
T {as weak as MNP2r, so neither pull can move n2 far in one Newton step while r1 is mid-rail} 1340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MNB1 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l97 lab=p1b}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=n1}
C {lab_pin.sym} 20 830 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 800 0 0 {name=MPB1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 240 800 0 0 {name=l102 lab=n1}
C {lab_pin.sym} 280 830 0 0 {name=l103 lab=p1b}
C {lab_pin.sym} 280 800 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 800 0 0 {name=MNO1 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l105 lab=p1}
C {lab_pin.sym} 500 800 0 0 {name=l106 lab=p1b}
C {lab_pin.sym} 540 830 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 540 800 0 0 {name=l108 lab=vss}
T {p1 is buffered, so the chopper and R1 do not load n1} 560 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 800 0 0 {name=MPO1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 760 800 0 0 {name=l110 lab=p1b}
C {lab_pin.sym} 800 830 0 0 {name=l111 lab=p1}
C {lab_pin.sym} 800 800 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 800 0 0 {name=MNB2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l113 lab=p2b}
C {lab_pin.sym} 1020 800 0 0 {name=l114 lab=n2}
C {lab_pin.sym} 1060 830 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 800 0 0 {name=MPB2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1280 800 0 0 {name=l118 lab=n2}
C {lab_pin.sym} 1320 830 0 0 {name=l119 lab=p2b}
C {lab_pin.sym} 1320 800 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MNO2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l121 lab=p2}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=p2b}
C {lab_pin.sym} 20 1030 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l124 lab=vss}
T {p2 is buffered, so the chopper and R2 do not load n2} 40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1000 0 0 {name=MPO2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 240 1000 0 0 {name=l126 lab=p2b}
C {lab_pin.sym} 280 1030 0 0 {name=l127 lab=p2}
C {lab_pin.sym} 280 1000 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/rppd.sym} 520 1000 0 0 {name=R1a w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 970 0 0 {name=l129 lab=p1}
C {lab_pin.sym} 520 1030 0 0 {name=l130 lab=r1m}
T {104k and 200 fF set the 29 to 38 ns gap, read near mid-rail where the balanced NOR switches} 560 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1000 0 0 {name=R1b w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 970 0 0 {name=l131 lab=r1m}
C {lab_pin.sym} 780 1030 0 0 {name=l132 lab=r1}
C {sg13g2_pr/rppd.sym} 1040 1000 0 0 {name=R2a w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 970 0 0 {name=l133 lab=p2}
C {lab_pin.sym} 1040 1030 0 0 {name=l134 lab=r2m}
T {104k and 200 fF set the 29 to 38 ns gap, read near mid-rail where the balanced NOR switches} 1080 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 1000 0 0 {name=R2b w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 970 0 0 {name=l135 lab=r2m}
C {lab_pin.sym} 1300 1030 0 0 {name=l136 lab=r2}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C1 w=11.55e-6 l=11.55e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l137 lab=r1}
C {lab_pin.sym} 0 1230 0 0 {name=l138 lab=vss}
T {200 fF} 40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1200 0 0 {name=C2 w=11.55e-6 l=11.55e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 260 1170 0 0 {name=l139 lab=r2}
C {lab_pin.sym} 260 1230 0 0 {name=l140 lab=vss}
T {200 fF} 300 1150 0 0 0.2 0.2 {}
C {capa.sym} 520 1200 0 0 {name=Cwa value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 1170 0 0 {name=l141 lab=a}
C {lab_pin.sym} 520 1230 0 0 {name=l142 lab=vss}
T {wire load estimate} 560 1150 0 0 0.2 0.2 {}
C {capa.sym} 780 1200 0 0 {name=Cwb value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 1170 0 0 {name=l143 lab=b}
C {lab_pin.sym} 780 1230 0 0 {name=l144 lab=vss}
T {wire load estimate} 820 1150 0 0 0.2 0.2 {}
C {capa.sym} 1040 1200 0 0 {name=Cwha value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 1170 0 0 {name=l145 lab=ha}
C {lab_pin.sym} 1040 1230 0 0 {name=l146 lab=vss}
T {wire load estimate} 1080 1150 0 0 0.2 0.2 {}
C {capa.sym} 1300 1200 0 0 {name=Cwhb value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 1170 0 0 {name=l147 lab=hb}
C {lab_pin.sym} 1300 1230 0 0 {name=l148 lab=vss}
T {wire load estimate} 1340 1150 0 0 0.2 0.2 {}
C {capa.sym} 0 1400 0 0 {name=Cwu1 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1370 0 0 {name=l149 lab=u1}
C {lab_pin.sym} 0 1430 0 0 {name=l150 lab=vss}
T {wire load estimate} 40 1350 0 0 0.2 0.2 {}
C {capa.sym} 260 1400 0 0 {name=Cwu2 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 1370 0 0 {name=l151 lab=u2}
C {lab_pin.sym} 260 1430 0 0 {name=l152 lab=vss}
T {wire load estimate} 300 1350 0 0 0.2 0.2 {}
C {capa.sym} 520 1400 0 0 {name=Cwm1 value=1f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 1370 0 0 {name=l153 lab=m1}
C {lab_pin.sym} 520 1430 0 0 {name=l154 lab=vss}
T {wire load estimate} 560 1350 0 0 0.2 0.2 {}
C {capa.sym} 780 1400 0 0 {name=Cwm2 value=1f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 1370 0 0 {name=l155 lab=m2}
C {lab_pin.sym} 780 1430 0 0 {name=l156 lab=vss}
T {wire load estimate} 820 1350 0 0 0.2 0.2 {}
C {capa.sym} 1040 1400 0 0 {name=Cws1 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 1370 0 0 {name=l157 lab=s1}
C {lab_pin.sym} 1040 1430 0 0 {name=l158 lab=vss}
T {wire load estimate} 1080 1350 0 0 0.2 0.2 {}
C {capa.sym} 1300 1400 0 0 {name=Cws2 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 1370 0 0 {name=l159 lab=s2}
C {lab_pin.sym} 1300 1430 0 0 {name=l160 lab=vss}
T {wire load estimate} 1340 1350 0 0 0.2 0.2 {}
C {capa.sym} 0 1600 0 0 {name=Cwn1 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1570 0 0 {name=l161 lab=n1}
C {lab_pin.sym} 0 1630 0 0 {name=l162 lab=vss}
T {wire load estimate} 40 1550 0 0 0.2 0.2 {}
C {capa.sym} 260 1600 0 0 {name=Cwn2 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 1570 0 0 {name=l163 lab=n2}
C {lab_pin.sym} 260 1630 0 0 {name=l164 lab=vss}
T {wire load estimate} 300 1550 0 0 0.2 0.2 {}
C {capa.sym} 520 1600 0 0 {name=Cwp1 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 1570 0 0 {name=l165 lab=p1}
C {lab_pin.sym} 520 1630 0 0 {name=l166 lab=vss}
T {wire load estimate} 560 1550 0 0 0.2 0.2 {}
C {capa.sym} 780 1600 0 0 {name=Cwp2 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 1570 0 0 {name=l167 lab=p2}
C {lab_pin.sym} 780 1630 0 0 {name=l168 lab=vss}
T {wire load estimate} 820 1550 0 0 0.2 0.2 {}
C {capa.sym} 1040 1600 0 0 {name=Cwp1b value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 1570 0 0 {name=l169 lab=p1b}
C {lab_pin.sym} 1040 1630 0 0 {name=l170 lab=vss}
T {wire load estimate} 1080 1550 0 0 0.2 0.2 {}
C {capa.sym} 1300 1600 0 0 {name=Cwp2b value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 1570 0 0 {name=l171 lab=p2b}
C {lab_pin.sym} 1300 1630 0 0 {name=l172 lab=vss}
T {wire load estimate} 1340 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1800 0 0 {name=C3 w=3.65e-6 l=3.65e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 520 1770 0 0 {name=l173 lab=n1}
C {lab_pin.sym} 520 1830 0 0 {name=l174 lab=vss}
T {20 fF, so a Newton step from the old iterate moves n1 by about a volt at a 25 ns step} 560 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1800 0 0 {name=C4 w=3.65e-6 l=3.65e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 780 1770 0 0 {name=l175 lab=n2}
C {lab_pin.sym} 780 1830 0 0 {name=l176 lab=vss}
T {20 fF, as C3} 820 1750 0 0 0.2 0.2 {}
