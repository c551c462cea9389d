v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=gate_p}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=gate_n}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=common}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=24u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=common}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {M1: 24u in two fingers for 502 uA, common node 0.45 V at ss} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 w=24u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=gate_n}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=common}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {M2: same as M1} 340 50 0 0 0.2 0.2 {}
