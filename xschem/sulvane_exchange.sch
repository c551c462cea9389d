v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sulvane detector polarity exchange} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=slice}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=swap}
C {opin.sym} -400 -560 0 0 {name=p3 lab=rise}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=dvdd}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=slice_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=slice}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=dvdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=dvdd}
T {M1: first inversion, taken with swap low; four times the minimum for matching between the chains} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=slice_b}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=slice}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
T {M2: first inversion, taken with swap low; four times the minimum for matching between the chains} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M3 w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l9 lab=slice_bb}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=slice_b}
C {lab_pin.sym} 1020 -30 0 0 {name=l11 lab=dvdd}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=dvdd}
T {M3: second inversion, taken with swap high; four times the minimum for matching between the chains} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M4 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=slice_bb}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=slice_b}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vss}
T {M4: second inversion, taken with swap high; four times the minimum for matching between the chains} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M5 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=select}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=slice_b}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=local_swap_b}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
T {M5: pass gate, on with swap low} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=M6 w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 30 0 0 {name=l21 lab=select}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=slice_b}
C {lab_pin.sym} 2520 -30 0 0 {name=l23 lab=local_swap}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=dvdd}
T {M6: pass gate, on with swap low} 2440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=M7 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l25 lab=select}
C {lab_pin.sym} 2980 0 0 0 {name=l26 lab=slice_bb}
C {lab_pin.sym} 3020 30 0 0 {name=l27 lab=local_swap}
C {lab_pin.sym} 3020 0 0 0 {name=l28 lab=vss}
T {M7: pass gate, on with swap high} 2940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=M8 w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 30 0 0 {name=l29 lab=select}
C {lab_pin.sym} 3480 0 0 0 {name=l30 lab=slice_bb}
C {lab_pin.sym} 3520 -30 0 0 {name=l31 lab=local_swap_b}
C {lab_pin.sym} 3520 0 0 0 {name=l32 lab=dvdd}
T {M8: pass gate, on with swap high} 3440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M9 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=restore}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=select}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=dvdd}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=dvdd}
T {M9: four times the minimum, so the chains stay within about 0.3 ps of each other} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M10 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l37 lab=restore}
C {lab_pin.sym} 480 300 0 0 {name=l38 lab=select}
C {lab_pin.sym} 520 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l40 lab=vss}
T {M10: four times the minimum, so the chains stay within about 0.3 ps of each other} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M11 w=12u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l41 lab=drive}
C {lab_pin.sym} 980 300 0 0 {name=l42 lab=restore}
C {lab_pin.sym} 1020 270 0 0 {name=l43 lab=dvdd}
C {lab_pin.sym} 1020 300 0 0 {name=l44 lab=dvdd}
T {M11: taper, gives both polarities the same edge} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M12 w=6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l45 lab=drive}
C {lab_pin.sym} 1480 300 0 0 {name=l46 lab=restore}
C {lab_pin.sym} 1520 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l48 lab=vss}
T {M12: taper, gives both polarities the same edge} 1440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M13 w=24u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l49 lab=rise}
C {lab_pin.sym} 1980 300 0 0 {name=l50 lab=drive}
C {lab_pin.sym} 2020 270 0 0 {name=l51 lab=dvdd}
C {lab_pin.sym} 2020 300 0 0 {name=l52 lab=dvdd}
T {M13: fast edge into the pump's gates and its overlap chain} 1940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 300 0 0 {name=M14 w=12u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 270 0 0 {name=l53 lab=rise}
C {lab_pin.sym} 2480 300 0 0 {name=l54 lab=drive}
C {lab_pin.sym} 2520 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2520 300 0 0 {name=l56 lab=vss}
T {M14: fast edge into the pump's gates and its overlap chain} 2440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 300 0 0 {name=M15 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 330 0 0 {name=l57 lab=local_swap_b}
C {lab_pin.sym} 2980 300 0 0 {name=l58 lab=swap}
C {lab_pin.sym} 3020 270 0 0 {name=l59 lab=dvdd}
C {lab_pin.sym} 3020 300 0 0 {name=l60 lab=dvdd}
T {M15: local drive, keeps the pass gates' kick off the line shared with the other chain} 2940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 300 0 0 {name=M16 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 270 0 0 {name=l61 lab=local_swap_b}
C {lab_pin.sym} 3480 300 0 0 {name=l62 lab=swap}
C {lab_pin.sym} 3520 330 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 3520 300 0 0 {name=l64 lab=vss}
T {M16: local drive, keeps the pass gates' kick off the line shared with the other chain} 3440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M17 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l65 lab=local_swap}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=local_swap_b}
C {lab_pin.sym} 20 570 0 0 {name=l67 lab=dvdd}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=dvdd}
T {M17: local drive, keeps the pass gates' kick off the line shared with the other chain} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=M18 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l69 lab=local_swap}
C {lab_pin.sym} 480 600 0 0 {name=l70 lab=local_swap_b}
C {lab_pin.sym} 520 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 520 600 0 0 {name=l72 lab=vss}
T {M18: local drive, keeps the pass gates' kick off the line shared with the other chain} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l73 lab=select}
C {lab_pin.sym} 1000 630 0 0 {name=l74 lab=vss}
T {C1: between the pass gates, 5 um} 940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 600 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l75 lab=rise}
C {lab_pin.sym} 1500 630 0 0 {name=l76 lab=vss}
T {C2: to the pump, 20 um} 1440 650 0 0 0.2 0.2 {}
