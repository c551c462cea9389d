v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=drain}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=vsource}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=vcascode}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=10u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=drain}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vcascode}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {M1: 10u/0.3u, Vdsat 0.113 V at ss} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 w=6u l=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vsource}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {M2: 9 um2 for sigma(I)/I of 1.2%, Vdsat 0.177 V at ss} 340 50 0 0 0.2 0.2 {}
