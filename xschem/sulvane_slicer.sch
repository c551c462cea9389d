v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sulvane detector slicer} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 -560 0 0 {name=p3 lab=slice}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=enable}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=tail_bias}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=dvdd}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mirror}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=source}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {M1: fast pair, inputs swing 0.35 V a side so its offset barely moves an edge} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=sense}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=in_n}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=source}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
T {M2: fast pair, inputs swing 0.35 V a side so its offset barely moves an edge} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M3 w=16u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=source}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=tail_bias}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vss}
T {M3: 16 units, 500 uA, for a fast mirror} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M4 w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l13 lab=mirror}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=mirror}
C {lab_pin.sym} 1520 -30 0 0 {name=l15 lab=dvdd}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=dvdd}
T {M4: mirror load, rejects the common-mode edge of the binary step} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M5 w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l17 lab=sense}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 lab=dvdd}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=dvdd}
T {M5: mirror load, rejects the common-mode edge of the binary step} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=M6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 30 0 0 {name=l21 lab=sense}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=enable}
C {lab_pin.sym} 2520 -30 0 0 {name=l23 lab=dvdd}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=dvdd}
T {M6: holds the output high while powered down} 2440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=M7 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l25 lab=sense_b}
C {lab_pin.sym} 2980 0 0 0 {name=l26 lab=sense}
C {lab_pin.sym} 3020 -30 0 0 {name=l27 lab=dvdd}
C {lab_pin.sym} 3020 0 0 0 {name=l28 lab=dvdd}
T {M7: first rail stage, four times the minimum for matching between the chains} 2940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=M8 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l29 lab=sense_b}
C {lab_pin.sym} 3480 0 0 0 {name=l30 lab=sense}
C {lab_pin.sym} 3520 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 3520 0 0 0 {name=l32 lab=vss}
T {M8: first rail stage, four times the minimum for matching between the chains} 3440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M9 w=12u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=slice}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=sense_b}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=dvdd}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=dvdd}
T {M9: drives the exchange} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M10 w=6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l37 lab=slice}
C {lab_pin.sym} 480 300 0 0 {name=l38 lab=sense_b}
C {lab_pin.sym} 520 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l40 lab=vss}
T {M10: drives the exchange} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l41 lab=sense}
C {lab_pin.sym} 1000 330 0 0 {name=l42 lab=vss}
T {C1: slicer node, 10 um} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 300 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l43 lab=slice}
C {lab_pin.sym} 1500 330 0 0 {name=l44 lab=vss}
T {C2: to the exchange, 20 um} 1440 350 0 0 0.2 0.2 {}
