v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {series arm, 270k with the chopper} 140 -200 0 0 0.3 0.3 {}
T {differential pole 29.5 kHz with 2 pF loads} 140 40 0 0 0.3 0.3 {}
C {iopin.sym} 0 -160 0 0 {name=p1 lab=inp}
C {iopin.sym} 0 -100 0 0 {name=p2 lab=inn}
C {iopin.sym} 0 -40 0 0 {name=p3 lab=outp}
C {iopin.sym} 0 20 0 0 {name=p4 lab=outn}
C {iopin.sym} 0 80 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 100 -160 0 0 {name=R1 w=0.5e-6 l=250e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -190 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 100 -130 0 0 {name=l2 lab=outp}
