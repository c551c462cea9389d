v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sulvane detector readout} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=sum_p}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=sum_n}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=pump_bias}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=enable}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=enable_b}
C {opin.sym} -400 -500 0 0 {name=p6 lab=pd_lead}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=dvdd}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=compare_a_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sum_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=compare_a_s}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {M1: 8 um2, its 2 mV offset sigma is about 0.2 ps at 11 mV/ps} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 w=8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=compare_a_p}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=sum_n}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=compare_a_s}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
T {M2: 8 um2, its 2 mV offset sigma is about 0.2 ps at 11 mV/ps} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M3 w=8u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=compare_a_s}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=pump_bias}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vss}
T {M3: two units, 63 uA} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R1 w=1u l=36.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l13 lab=dvdd}
C {lab_pin.sym} 1500 30 0 0 {name=l14 lab=compare_a_p}
T {R1: resistor load keeps the pair out of triode with inputs near dvdd} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R2 w=1u l=36.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l15 lab=dvdd}
C {lab_pin.sym} 2000 30 0 0 {name=l16 lab=compare_a_n}
T {R2: resistor load keeps the pair out of triode with inputs near dvdd} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=M4 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l17 lab=compare_x}
C {lab_pin.sym} 2480 0 0 0 {name=l18 lab=compare_a_n}
C {lab_pin.sym} 2520 30 0 0 {name=l19 lab=compare_s}
C {lab_pin.sym} 2520 0 0 0 {name=l20 lab=vss}
T {M4: offset divided by the first gain} 2440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=M5 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l21 lab=compare_o}
C {lab_pin.sym} 2980 0 0 0 {name=l22 lab=compare_a_p}
C {lab_pin.sym} 3020 30 0 0 {name=l23 lab=compare_s}
C {lab_pin.sym} 3020 0 0 0 {name=l24 lab=vss}
T {M5: offset divided by the first gain} 2940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=M6 w=8u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l25 lab=compare_s}
C {lab_pin.sym} 3480 0 0 0 {name=l26 lab=pump_bias}
C {lab_pin.sym} 3520 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 3520 0 0 0 {name=l28 lab=vss}
T {M6: two units, 63 uA} 3440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M7 w=12u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l29 lab=compare_x}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=compare_x}
C {lab_pin.sym} 20 270 0 0 {name=l31 lab=dvdd}
C {lab_pin.sym} 20 300 0 0 {name=l32 lab=dvdd}
T {M7: wide mirror, low gate drop keeps the pair saturated} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=M8 w=12u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 330 0 0 {name=l33 lab=compare_o}
C {lab_pin.sym} 480 300 0 0 {name=l34 lab=compare_x}
C {lab_pin.sym} 520 270 0 0 {name=l35 lab=dvdd}
C {lab_pin.sym} 520 300 0 0 {name=l36 lab=dvdd}
T {M8: wide mirror, low gate drop keeps the pair saturated} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M9 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l37 lab=compare_o}
C {lab_pin.sym} 980 300 0 0 {name=l38 lab=enable}
C {lab_pin.sym} 1020 270 0 0 {name=l39 lab=dvdd}
C {lab_pin.sym} 1020 300 0 0 {name=l40 lab=dvdd}
T {M9: turns the last stage off while powered down} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=M10 w=24u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l41 lab=decide}
C {lab_pin.sym} 1480 300 0 0 {name=l42 lab=compare_o}
C {lab_pin.sym} 1520 270 0 0 {name=l43 lab=dvdd}
C {lab_pin.sym} 1520 300 0 0 {name=l44 lab=dvdd}
T {M10: twice the mirror, 63 uA when balanced} 1440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M11 w=3.4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=decide}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=pump_bias}
C {lab_pin.sym} 2020 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=vss}
T {M11: sized for a balanced readout at zero input} 1940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 300 0 0 {name=M12 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 270 0 0 {name=l49 lab=decide}
C {lab_pin.sym} 2480 300 0 0 {name=l50 lab=enable_b}
C {lab_pin.sym} 2520 330 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 2520 300 0 0 {name=l52 lab=vss}
T {M12: holds the output low while powered down} 2440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 300 0 0 {name=M13 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 330 0 0 {name=l53 lab=read_1}
C {lab_pin.sym} 2980 300 0 0 {name=l54 lab=decide}
C {lab_pin.sym} 3020 270 0 0 {name=l55 lab=dvdd}
C {lab_pin.sym} 3020 300 0 0 {name=l56 lab=dvdd}
T {M13: readout inverter} 2940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 300 0 0 {name=M14 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 270 0 0 {name=l57 lab=read_1}
C {lab_pin.sym} 3480 300 0 0 {name=l58 lab=decide}
C {lab_pin.sym} 3520 330 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 3520 300 0 0 {name=l60 lab=vss}
T {M14: readout inverter} 3440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M15 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l61 lab=pd_lead}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=read_1}
C {lab_pin.sym} 20 570 0 0 {name=l63 lab=dvdd}
C {lab_pin.sym} 20 600 0 0 {name=l64 lab=dvdd}
T {M15: drives the synchroniser wire} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=M16 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l65 lab=pd_lead}
C {lab_pin.sym} 480 600 0 0 {name=l66 lab=read_1}
C {lab_pin.sym} 520 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 520 600 0 0 {name=l68 lab=vss}
T {M16: drives the synchroniser wire} 440 650 0 0 0.2 0.2 {}
