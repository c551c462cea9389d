v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sulvane 8-LSB switch pair with dummy gate load} -400 -500 0 0 0.3 0.3 {}
T {Each dummy gate is tied off at vss. It adds the gate charge that a narrow pair lacks,
so this cell's driver crosses at the same time as a thermometer cell's driver.} -400 -460 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=gate_p}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=gate_n}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=common}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=12u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=common}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {M1: 12u for 8 LSB, one finger of the 16-LSB pair} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 w=12u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=gate_n}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=common}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {M2: same as M1} 340 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M3 w=5.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=gate_p}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vss}
T {M3: 5.6u tied off, driver load as for a 24u pair} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M4 w=5.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 380 300 0 0 {name=l14 lab=gate_n}
C {lab_pin.sym} 420 330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l16 lab=vss}
T {M4: same as M3} 340 380 0 0 0.2 0.2 {}
