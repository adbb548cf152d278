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
C {iopin.sym} -400 -360 0 0 {name=p7 lab=p1}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=p1b}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=p2}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=p2b}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=p1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {equal NMOS and PMOS gate area so their charge cancels} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MP1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=p1b}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=outp}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {L=0.45u, Ron about 8k at 1.2 V} 300 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MN2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=outn}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=p1}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {equal NMOS and PMOS gate area so their charge cancels} 560 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MP2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=p1b}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=outn}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {L=0.45u, Ron about 8k at 1.2 V} 820 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MN3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=p2}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {equal NMOS and PMOS gate area so their charge cancels} 1080 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MP3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=inp}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=p2b}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {L=0.45u, Ron about 8k at 1.2 V} 1340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=outp}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=p2}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=inn}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
T {equal NMOS and PMOS gate area so their charge cancels} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 200 0 0 {name=MP4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l29 lab=inn}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=p2b}
C {lab_pin.sym} 280 230 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=vdd}
T {L=0.45u, Ron about 8k at 1.2 V} 300 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=MND1a w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l33 lab=inp}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=p1b}
C {lab_pin.sym} 540 230 0 0 {name=l35 lab=inp}
C {lab_pin.sym} 540 200 0 0 {name=l36 lab=vss}
T {half-size dummy, opposite phase} 560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 200 0 0 {name=MPD1a w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l37 lab=inp}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=p1}
C {lab_pin.sym} 800 230 0 0 {name=l39 lab=inp}
C {lab_pin.sym} 800 200 0 0 {name=l40 lab=vdd}
T {half-size dummy, opposite phase} 820 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=MND1b w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=p1b}
C {lab_pin.sym} 1060 230 0 0 {name=l43 lab=outp}
C {lab_pin.sym} 1060 200 0 0 {name=l44 lab=vss}
T {half-size dummy, opposite phase} 1080 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 200 0 0 {name=MPD1b w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=p1}
C {lab_pin.sym} 1320 230 0 0 {name=l47 lab=outp}
C {lab_pin.sym} 1320 200 0 0 {name=l48 lab=vdd}
T {half-size dummy, opposite phase} 1340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MND2a w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=inn}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=p1b}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=inn}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
T {half-size dummy, opposite phase} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 400 0 0 {name=MPD2a w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l53 lab=inn}
C {lab_pin.sym} 240 400 0 0 {name=l54 lab=p1}
C {lab_pin.sym} 280 430 0 0 {name=l55 lab=inn}
C {lab_pin.sym} 280 400 0 0 {name=l56 lab=vdd}
T {half-size dummy, opposite phase} 300 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 400 0 0 {name=MND2b w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 500 400 0 0 {name=l58 lab=p1b}
C {lab_pin.sym} 540 430 0 0 {name=l59 lab=outn}
C {lab_pin.sym} 540 400 0 0 {name=l60 lab=vss}
T {half-size dummy, opposite phase} 560 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 400 0 0 {name=MPD2b w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l61 lab=outn}
C {lab_pin.sym} 760 400 0 0 {name=l62 lab=p1}
C {lab_pin.sym} 800 430 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 800 400 0 0 {name=l64 lab=vdd}
T {half-size dummy, opposite phase} 820 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 400 0 0 {name=MND3a w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l65 lab=inp}
C {lab_pin.sym} 1020 400 0 0 {name=l66 lab=p2b}
C {lab_pin.sym} 1060 430 0 0 {name=l67 lab=inp}
C {lab_pin.sym} 1060 400 0 0 {name=l68 lab=vss}
T {half-size dummy, opposite phase} 1080 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 400 0 0 {name=MPD3a w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l69 lab=inp}
C {lab_pin.sym} 1280 400 0 0 {name=l70 lab=p2}
C {lab_pin.sym} 1320 430 0 0 {name=l71 lab=inp}
C {lab_pin.sym} 1320 400 0 0 {name=l72 lab=vdd}
T {half-size dummy, opposite phase} 1340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MND3b w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=outn}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=p2b}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=outn}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vss}
T {half-size dummy, opposite phase} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 600 0 0 {name=MPD3b w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l77 lab=outn}
C {lab_pin.sym} 240 600 0 0 {name=l78 lab=p2}
C {lab_pin.sym} 280 630 0 0 {name=l79 lab=outn}
C {lab_pin.sym} 280 600 0 0 {name=l80 lab=vdd}
T {half-size dummy, opposite phase} 300 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 600 0 0 {name=MND4a w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l81 lab=inn}
C {lab_pin.sym} 500 600 0 0 {name=l82 lab=p2b}
C {lab_pin.sym} 540 630 0 0 {name=l83 lab=inn}
C {lab_pin.sym} 540 600 0 0 {name=l84 lab=vss}
T {half-size dummy, opposite phase} 560 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 600 0 0 {name=MPD4a w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l85 lab=inn}
C {lab_pin.sym} 760 600 0 0 {name=l86 lab=p2}
C {lab_pin.sym} 800 630 0 0 {name=l87 lab=inn}
C {lab_pin.sym} 800 600 0 0 {name=l88 lab=vdd}
T {half-size dummy, opposite phase} 820 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 600 0 0 {name=MND4b w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l89 lab=outp}
C {lab_pin.sym} 1020 600 0 0 {name=l90 lab=p2b}
C {lab_pin.sym} 1060 630 0 0 {name=l91 lab=outp}
C {lab_pin.sym} 1060 600 0 0 {name=l92 lab=vss}
T {half-size dummy, opposite phase} 1080 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 600 0 0 {name=MPD4b w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 1280 600 0 0 {name=l94 lab=p2}
C {lab_pin.sym} 1320 630 0 0 {name=l95 lab=outp}
C {lab_pin.sym} 1320 600 0 0 {name=l96 lab=vdd}
T {half-size dummy, opposite phase} 1340 550 0 0 0.2 0.2 {}
C {capa.sym} 0 800 0 0 {name=Cwinp value=3f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 770 0 0 {name=l97 lab=inp}
C {lab_pin.sym} 0 830 0 0 {name=l98 lab=vss}
T {wire load estimate} 40 750 0 0 0.2 0.2 {}
C {capa.sym} 260 800 0 0 {name=Cwinn value=3f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 770 0 0 {name=l99 lab=inn}
C {lab_pin.sym} 260 830 0 0 {name=l100 lab=vss}
T {wire load estimate} 300 750 0 0 0.2 0.2 {}
C {capa.sym} 520 800 0 0 {name=Cwoutp value=3f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 770 0 0 {name=l101 lab=outp}
C {lab_pin.sym} 520 830 0 0 {name=l102 lab=vss}
T {wire load estimate} 560 750 0 0 0.2 0.2 {}
C {capa.sym} 780 800 0 0 {name=Cwoutn value=3f m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 770 0 0 {name=l103 lab=outn}
C {lab_pin.sym} 780 830 0 0 {name=l104 lab=vss}
T {wire load estimate} 820 750 0 0 0.2 0.2 {}
