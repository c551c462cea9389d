v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sulvane detector binary-group reference load} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=node_p}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=node_n}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=select}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=7.5u l=7.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=node_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=shunt_p}
T {C1: 84 fF, slows MSB0's step to the edge of B's four cells, about 2.3 ps of B's reading at typical} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C2 model=cap_cmim w=7.5u l=7.5u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l3 lab=node_n}
C {lab_pin.sym} 500 30 0 0 {name=l4 lab=shunt_n}
T {C2: 84 fF, slows MSB0's step to the edge of B's four cells, about 2.3 ps of B's reading at typical} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M1 w=16u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l5 lab=shunt_p}
C {lab_pin.sym} 980 0 0 0 {name=l6 lab=select}
C {lab_pin.sym} 1020 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l8 lab=vss}
T {M1: 38 to 48 ohm over the corners, so the load acts within the step} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M2 w=16u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l9 lab=shunt_n}
C {lab_pin.sym} 1480 0 0 0 {name=l10 lab=select}
C {lab_pin.sym} 1520 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l12 lab=vss}
T {M2: 38 to 48 ohm over the corners, so the load acts within the step} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l13 lab=shunt_p}
C {lab_pin.sym} 2000 30 0 0 {name=l14 lab=vss}
T {C3: switch strap, 5 um} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 0 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 0 {name=l15 lab=shunt_n}
C {lab_pin.sym} 2500 30 0 0 {name=l16 lab=vss}
T {C4: switch strap, 5 um} 2440 50 0 0 0.2 0.2 {}
