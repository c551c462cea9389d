v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=clock}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=dvdd}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=vss}
T {Sulvane dummy clock load} -400 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=38.7u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=dvdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clock}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=dvdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=dvdd}
T {M1: 1.5 times the PMOS clock gates of three cells (M1a-d and M6); gate capacitance alone falls short of a real cell's clock load, and 1.5 times brings the binary group within 0.3 ps at typical} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=54.7u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=clock}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {M2: 1.5 times the NMOS clock gates of three cells (M2a-d, M19a-d, M21a-d and M17)} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=C1 model=cparasitic C=24f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=clock}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=vss}
T {C1: three dummy clock spurs of 8 fF, as in the cell} 840 -60 0 0 0.2 0.2 {}
