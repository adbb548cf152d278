v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=sumn}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=capp}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=sump}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=capn}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=topp_a}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=botp_a}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=topn_a}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=botn_a}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=topp_b}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=botp_b}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=topn_b}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=botn_b}
C {iopin.sym} -400 -120 0 0 {name=p13 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CAP1 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=sumn}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=capp}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=CAP2 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=l3 lab=sumn}
C {lab_pin.sym} 160 30 0 0 {name=l4 lab=capp}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CAP3 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=sumn}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=capp}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=CAP4 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l7 lab=sumn}
C {lab_pin.sym} 480 30 0 0 {name=l8 lab=capp}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=CAP5 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=sumn}
C {lab_pin.sym} 640 30 0 0 {name=l10 lab=capp}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CAP6 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=sumn}
C {lab_pin.sym} 800 30 0 0 {name=l12 lab=capp}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CAP7 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l13 lab=sumn}
C {lab_pin.sym} 960 30 0 0 {name=l14 lab=capp}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=CAP8 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l15 lab=sumn}
C {lab_pin.sym} 1120 30 0 0 {name=l16 lab=capp}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=CAP9 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l17 lab=sumn}
C {lab_pin.sym} 1280 30 0 0 {name=l18 lab=capp}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=CAP10 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l19 lab=sumn}
C {lab_pin.sym} 1440 30 0 0 {name=l20 lab=capp}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CAP11 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l21 lab=sumn}
C {lab_pin.sym} 0 230 0 0 {name=l22 lab=capp}
C {sg13g2_pr/cap_cmim.sym} 160 200 0 0 {name=CAP12 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 170 0 0 {name=l23 lab=sumn}
C {lab_pin.sym} 160 230 0 0 {name=l24 lab=capp}
C {sg13g2_pr/cap_cmim.sym} 320 200 0 0 {name=CAP13 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l25 lab=sumn}
C {lab_pin.sym} 320 230 0 0 {name=l26 lab=capp}
C {sg13g2_pr/cap_cmim.sym} 480 200 0 0 {name=CAP14 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l27 lab=sumn}
C {lab_pin.sym} 480 230 0 0 {name=l28 lab=capp}
C {sg13g2_pr/cap_cmim.sym} 640 200 0 0 {name=CAP15 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 170 0 0 {name=l29 lab=sumn}
C {lab_pin.sym} 640 230 0 0 {name=l30 lab=capp}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CAP16 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l31 lab=sumn}
C {lab_pin.sym} 800 230 0 0 {name=l32 lab=capp}
C {sg13g2_pr/cap_cmim.sym} 960 200 0 0 {name=CAP17 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 170 0 0 {name=l33 lab=sumn}
C {lab_pin.sym} 960 230 0 0 {name=l34 lab=capp}
C {sg13g2_pr/cap_cmim.sym} 1120 200 0 0 {name=CAP18 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l35 lab=sumn}
C {lab_pin.sym} 1120 230 0 0 {name=l36 lab=capp}
C {sg13g2_pr/cap_cmim.sym} 1280 200 0 0 {name=CAP19 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 170 0 0 {name=l37 lab=sumn}
C {lab_pin.sym} 1280 230 0 0 {name=l38 lab=capp}
C {sg13g2_pr/cap_cmim.sym} 1440 200 0 0 {name=CAP20 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 170 0 0 {name=l39 lab=sumn}
C {lab_pin.sym} 1440 230 0 0 {name=l40 lab=capp}
T {Ca of the inverting side, 20 units of the 0.1 pF Cs unit, so that pavg has the analog output's scale} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=CAN1 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l41 lab=sump}
C {lab_pin.sym} 0 530 0 0 {name=l42 lab=capn}
C {sg13g2_pr/cap_cmim.sym} 160 500 0 0 {name=CAN2 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 470 0 0 {name=l43 lab=sump}
C {lab_pin.sym} 160 530 0 0 {name=l44 lab=capn}
C {sg13g2_pr/cap_cmim.sym} 320 500 0 0 {name=CAN3 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l45 lab=sump}
C {lab_pin.sym} 320 530 0 0 {name=l46 lab=capn}
C {sg13g2_pr/cap_cmim.sym} 480 500 0 0 {name=CAN4 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 470 0 0 {name=l47 lab=sump}
C {lab_pin.sym} 480 530 0 0 {name=l48 lab=capn}
C {sg13g2_pr/cap_cmim.sym} 640 500 0 0 {name=CAN5 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 470 0 0 {name=l49 lab=sump}
C {lab_pin.sym} 640 530 0 0 {name=l50 lab=capn}
C {sg13g2_pr/cap_cmim.sym} 800 500 0 0 {name=CAN6 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l51 lab=sump}
C {lab_pin.sym} 800 530 0 0 {name=l52 lab=capn}
C {sg13g2_pr/cap_cmim.sym} 960 500 0 0 {name=CAN7 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 470 0 0 {name=l53 lab=sump}
C {lab_pin.sym} 960 530 0 0 {name=l54 lab=capn}
C {sg13g2_pr/cap_cmim.sym} 1120 500 0 0 {name=CAN8 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 470 0 0 {name=l55 lab=sump}
C {lab_pin.sym} 1120 530 0 0 {name=l56 lab=capn}
C {sg13g2_pr/cap_cmim.sym} 1280 500 0 0 {name=CAN9 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 470 0 0 {name=l57 lab=sump}
C {lab_pin.sym} 1280 530 0 0 {name=l58 lab=capn}
C {sg13g2_pr/cap_cmim.sym} 1440 500 0 0 {name=CAN10 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 470 0 0 {name=l59 lab=sump}
C {lab_pin.sym} 1440 530 0 0 {name=l60 lab=capn}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=CAN11 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l61 lab=sump}
C {lab_pin.sym} 0 730 0 0 {name=l62 lab=capn}
C {sg13g2_pr/cap_cmim.sym} 160 700 0 0 {name=CAN12 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 670 0 0 {name=l63 lab=sump}
C {lab_pin.sym} 160 730 0 0 {name=l64 lab=capn}
C {sg13g2_pr/cap_cmim.sym} 320 700 0 0 {name=CAN13 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l65 lab=sump}
C {lab_pin.sym} 320 730 0 0 {name=l66 lab=capn}
C {sg13g2_pr/cap_cmim.sym} 480 700 0 0 {name=CAN14 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 670 0 0 {name=l67 lab=sump}
C {lab_pin.sym} 480 730 0 0 {name=l68 lab=capn}
C {sg13g2_pr/cap_cmim.sym} 640 700 0 0 {name=CAN15 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 670 0 0 {name=l69 lab=sump}
C {lab_pin.sym} 640 730 0 0 {name=l70 lab=capn}
C {sg13g2_pr/cap_cmim.sym} 800 700 0 0 {name=CAN16 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l71 lab=sump}
C {lab_pin.sym} 800 730 0 0 {name=l72 lab=capn}
C {sg13g2_pr/cap_cmim.sym} 960 700 0 0 {name=CAN17 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 670 0 0 {name=l73 lab=sump}
C {lab_pin.sym} 960 730 0 0 {name=l74 lab=capn}
C {sg13g2_pr/cap_cmim.sym} 1120 700 0 0 {name=CAN18 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 670 0 0 {name=l75 lab=sump}
C {lab_pin.sym} 1120 730 0 0 {name=l76 lab=capn}
C {sg13g2_pr/cap_cmim.sym} 1280 700 0 0 {name=CAN19 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 670 0 0 {name=l77 lab=sump}
C {lab_pin.sym} 1280 730 0 0 {name=l78 lab=capn}
C {sg13g2_pr/cap_cmim.sym} 1440 700 0 0 {name=CAN20 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 670 0 0 {name=l79 lab=sump}
C {lab_pin.sym} 1440 730 0 0 {name=l80 lab=capn}
T {Ca of the non-inverting side, 20 units} 0 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CSPA model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l81 lab=topp_a}
C {lab_pin.sym} 0 1030 0 0 {name=l82 lab=botp_a}
C {sg13g2_pr/cap_cmim.sym} 160 1000 0 0 {name=CSNA model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 970 0 0 {name=l83 lab=topn_a}
C {lab_pin.sym} 160 1030 0 0 {name=l84 lab=botn_a}
C {sg13g2_pr/cap_cmim.sym} 320 1000 0 0 {name=CSPB model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l85 lab=topp_b}
C {lab_pin.sym} 320 1030 0 0 {name=l86 lab=botp_b}
C {sg13g2_pr/cap_cmim.sym} 480 1000 0 0 {name=CSNB model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 970 0 0 {name=l87 lab=topn_b}
C {lab_pin.sym} 480 1030 0 0 {name=l88 lab=botn_b}
T {Cs of both sides of sampling banks a and b, one unit each (8.1 x 8.1 um, 0.1 pF)} 0 880 0 0 0.2 0.2 {}
T {vss ties the ring of dummy units around the array} -360 -40 0 0 0.2 0.2 {}
