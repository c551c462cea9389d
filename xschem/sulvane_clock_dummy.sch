v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sulvane clock dummy load} -400 -300 0 0 0.3 0.3 {}
T {Three cell clock inputs as gate capacitance, with three clock spurs of wire,
so a one-cell group loads its delay buffer as the four-cell binary group does} -400 -250 0 0 0.2 0.2 {}
C {iopin.sym} -400 -150 0 0 {name=p1 lab=clock}
C {iopin.sym} -400 -130 0 0 {name=p2 lab=dvdd}
C {iopin.sym} -400 -110 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=1.8u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=clock}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=dvdd}
C {lab_pin.sym} 20 -100 0 0 {name=l3 lab=dvdd}
C {lab_pin.sym} 20 -70 0 0 {name=l4 lab=dvdd}
T {M1: three 0.6u fingers, the PMOS of three latch clock inputs, source and drain on dvdd} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=clock}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 130 0 0 {name=l8 lab=vss}
T {M2: three 0.3u fingers, the NMOS of three latch clock inputs} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=C1 model=cparasitic C=24f spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=clock}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=vss}
T {C1: three dummy clock spurs of 8 fF, as in the cell} 440 -10 0 0 0.2 0.2 {}
