v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {series arms, 2 x 66.5k each, 135k with the chopper on-resistance; the guarded demodulator conducts half of each clk period, so the mean is 270k} 0 -420 0 0 0.3 0.3 {}
T {9 pF across, 29.5 kHz differential pole with the 2 pF loads while chopping, twice that with the choppers static} 0 260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -200 -240 0 0 {name=p2 lab=inn}
C {iopin.sym} -200 -180 0 0 {name=p3 lab=outp}
C {iopin.sym} -200 -120 0 0 {name=p4 lab=outn}
C {iopin.sym} -200 -60 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=0.5e-6 l=129.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=p1}
C {sg13g2_pr/rppd.sym} 100 -300 0 0 {name=R2 w=0.5e-6 l=129.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -330 0 0 {name=l3 lab=p1}
C {lab_pin.sym} 100 -270 0 0 {name=l4 lab=outp}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R3 w=0.5e-6 l=129.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 0 -70 0 0 {name=l10 lab=n1}
C {sg13g2_pr/rppd.sym} 100 -100 0 0 {name=R4 w=0.5e-6 l=129.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -130 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 100 -70 0 0 {name=l12 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 100 120 0 0 {name=C1 model=cap_cmim w=77.46e-6 l=77.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 90 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 100 150 0 0 {name=l18 lab=outn}
