v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sulvane detector charge pump} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in_rise}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=ref_rise}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=pump_bias}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=reset_b}
C {opin.sym} -400 -520 0 0 {name=p5 lab=sum_p}
C {opin.sym} -400 -500 0 0 {name=p6 lab=sum_n}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=dvdd}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=in_delay1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in_rise}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=dvdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=dvdd}
T {M1: first of three inversions that set the overlap near 100 ps, long enough for a whole pulse at every corner} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=in_delay1}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=in_rise}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
T {M2: first of three inversions that set the overlap near 100 ps, long enough for a whole pulse at every corner} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M3 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l9 lab=in_delay2}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=in_delay1}
C {lab_pin.sym} 1020 -30 0 0 {name=l11 lab=dvdd}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=dvdd}
T {M3: overlap chain} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=in_delay2}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=in_delay1}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vss}
T {M4: overlap chain} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M5 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l17 lab=in_late_n}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=in_delay2}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 lab=dvdd}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=dvdd}
T {M5: ends the pulse with an edge as fast as the one that starts it} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=M6 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l21 lab=in_late_n}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=in_delay2}
C {lab_pin.sym} 2520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=vss}
T {M6: ends the pulse with an edge as fast as the one that starts it} 2440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=M7 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l25 lab=ref_delay1}
C {lab_pin.sym} 2980 0 0 0 {name=l26 lab=ref_rise}
C {lab_pin.sym} 3020 -30 0 0 {name=l27 lab=dvdd}
C {lab_pin.sym} 3020 0 0 0 {name=l28 lab=dvdd}
T {M7: first of three inversions that set the overlap near 100 ps, long enough for a whole pulse at every corner} 2940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=M8 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l29 lab=ref_delay1}
C {lab_pin.sym} 3480 0 0 0 {name=l30 lab=ref_rise}
C {lab_pin.sym} 3520 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 3520 0 0 0 {name=l32 lab=vss}
T {M8: first of three inversions that set the overlap near 100 ps, long enough for a whole pulse at every corner} 3440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M9 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=ref_delay2}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=ref_delay1}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=dvdd}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=dvdd}
T {M9: overlap chain} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M10 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l37 lab=ref_delay2}
C {lab_pin.sym} 480 300 0 0 {name=l38 lab=ref_delay1}
C {lab_pin.sym} 520 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l40 lab=vss}
T {M10: overlap chain} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M11 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l41 lab=ref_late_n}
C {lab_pin.sym} 980 300 0 0 {name=l42 lab=ref_delay2}
C {lab_pin.sym} 1020 270 0 0 {name=l43 lab=dvdd}
C {lab_pin.sym} 1020 300 0 0 {name=l44 lab=dvdd}
T {M11: ends the pulse with an edge as fast as the one that starts it} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M12 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l45 lab=ref_late_n}
C {lab_pin.sym} 1480 300 0 0 {name=l46 lab=ref_delay2}
C {lab_pin.sym} 1520 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l48 lab=vss}
T {M12: ends the pulse with an edge as fast as the one that starts it} 1440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M13 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l49 lab=lead_b}
C {lab_pin.sym} 1980 300 0 0 {name=l50 lab=in_rise}
C {lab_pin.sym} 2020 270 0 0 {name=l51 lab=dvdd}
C {lab_pin.sym} 2020 300 0 0 {name=l52 lab=dvdd}
T {M13: lead gate, low from the group's edge until after the replica's} 1940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 300 0 0 {name=M14 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 330 0 0 {name=l53 lab=lead_b}
C {lab_pin.sym} 2480 300 0 0 {name=l54 lab=ref_late_n}
C {lab_pin.sym} 2520 270 0 0 {name=l55 lab=dvdd}
C {lab_pin.sym} 2520 300 0 0 {name=l56 lab=dvdd}
T {M14: lead gate, low from the group's edge until after the replica's} 2440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=M15 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l57 lab=lead_b}
C {lab_pin.sym} 2980 300 0 0 {name=l58 lab=ref_late_n}
C {lab_pin.sym} 3020 330 0 0 {name=l59 lab=lead_stack}
C {lab_pin.sym} 3020 300 0 0 {name=l60 lab=vss}
T {M15: lead gate, the late edge at the top keeps the load on in_rise the same for a lead and a lag} 2940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 300 0 0 {name=M16 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 270 0 0 {name=l61 lab=lead_stack}
C {lab_pin.sym} 3480 300 0 0 {name=l62 lab=in_rise}
C {lab_pin.sym} 3520 330 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 3520 300 0 0 {name=l64 lab=vss}
T {M16: lead gate, the starting edge at the bottom sees a fixed load} 3440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M17 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l65 lab=lead}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=lead_b}
C {lab_pin.sym} 20 570 0 0 {name=l67 lab=dvdd}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=dvdd}
T {M17: restores the pulse for the steering pair} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=M18 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l69 lab=lead}
C {lab_pin.sym} 480 600 0 0 {name=l70 lab=lead_b}
C {lab_pin.sym} 520 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 520 600 0 0 {name=l72 lab=vss}
T {M18: restores the pulse for the steering pair} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M19 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 0 {name=l73 lab=lag_b}
C {lab_pin.sym} 980 600 0 0 {name=l74 lab=ref_rise}
C {lab_pin.sym} 1020 570 0 0 {name=l75 lab=dvdd}
C {lab_pin.sym} 1020 600 0 0 {name=l76 lab=dvdd}
T {M19: lag gate, low from the replica's edge until after the group's} 940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=M20 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l77 lab=lag_b}
C {lab_pin.sym} 1480 600 0 0 {name=l78 lab=in_late_n}
C {lab_pin.sym} 1520 570 0 0 {name=l79 lab=dvdd}
C {lab_pin.sym} 1520 600 0 0 {name=l80 lab=dvdd}
T {M20: lag gate, low from the replica's edge until after the group's} 1440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M21 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l81 lab=lag_b}
C {lab_pin.sym} 1980 600 0 0 {name=l82 lab=in_late_n}
C {lab_pin.sym} 2020 630 0 0 {name=l83 lab=lag_stack}
C {lab_pin.sym} 2020 600 0 0 {name=l84 lab=vss}
T {M21: lag gate, the late edge at the top keeps the load on ref_rise the same for a lead and a lag} 1940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=M22 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 570 0 0 {name=l85 lab=lag_stack}
C {lab_pin.sym} 2480 600 0 0 {name=l86 lab=ref_rise}
C {lab_pin.sym} 2520 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2520 600 0 0 {name=l88 lab=vss}
T {M22: lag gate, the starting edge at the bottom sees a fixed load} 2440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=M23 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 630 0 0 {name=l89 lab=lag}
C {lab_pin.sym} 2980 600 0 0 {name=l90 lab=lag_b}
C {lab_pin.sym} 3020 570 0 0 {name=l91 lab=dvdd}
C {lab_pin.sym} 3020 600 0 0 {name=l92 lab=dvdd}
T {M23: restores the pulse for the steering pair} 2940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 600 0 0 {name=M24 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 570 0 0 {name=l93 lab=lag}
C {lab_pin.sym} 3480 600 0 0 {name=l94 lab=lag_b}
C {lab_pin.sym} 3520 630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 3520 600 0 0 {name=l96 lab=vss}
T {M24: restores the pulse for the steering pair} 3440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M25 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=sum_n}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=lead}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=lead_tail}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=vss}
T {M25: steers the lead current into its integrator} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=M26 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 0 {name=l101 lab=dvdd}
C {lab_pin.sym} 480 900 0 0 {name=l102 lab=lead_b}
C {lab_pin.sym} 520 930 0 0 {name=l103 lab=lead_tail}
C {lab_pin.sym} 520 900 0 0 {name=l104 lab=vss}
T {M26: dumps the lead current between pulses, so the sink never leaves saturation} 440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=M27 w=12.8u l=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l105 lab=lead_tail}
C {lab_pin.sym} 980 900 0 0 {name=l106 lab=pump_bias}
C {lab_pin.sym} 1020 930 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=l108 lab=vss}
T {M27: 100 uA, 51 um2 keeps the sinks within about 1% of each other} 940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=M28 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l109 lab=sum_p}
C {lab_pin.sym} 1480 900 0 0 {name=l110 lab=lag}
C {lab_pin.sym} 1520 930 0 0 {name=l111 lab=lag_tail}
C {lab_pin.sym} 1520 900 0 0 {name=l112 lab=vss}
T {M28: steers the lag current into its integrator} 1440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=M29 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l113 lab=dvdd}
C {lab_pin.sym} 1980 900 0 0 {name=l114 lab=lag_b}
C {lab_pin.sym} 2020 930 0 0 {name=l115 lab=lag_tail}
C {lab_pin.sym} 2020 900 0 0 {name=l116 lab=vss}
T {M29: dumps the lag current between pulses, so the sink never leaves saturation} 1940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 900 0 0 {name=M30 w=12.8u l=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 870 0 0 {name=l117 lab=lag_tail}
C {lab_pin.sym} 2480 900 0 0 {name=l118 lab=pump_bias}
C {lab_pin.sym} 2520 930 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2520 900 0 0 {name=l120 lab=vss}
T {M30: 100 uA, 51 um2 keeps the sinks within about 1% of each other} 2440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 900 0 0 {name=C1 model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 870 0 0 {name=l121 lab=sum_p}
C {lab_pin.sym} 3000 930 0 0 {name=l122 lab=vss}
T {C1: 2.5 pF, 100 events of common charge stay within 0.4 V} 2940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 900 0 0 {name=C2 model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 870 0 0 {name=l123 lab=sum_n}
C {lab_pin.sym} 3500 930 0 0 {name=l124 lab=vss}
T {C2: 2.5 pF, 100 events of common charge stay within 0.4 V} 3440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M31 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l125 lab=sum_p}
C {lab_pin.sym} -20 1200 0 0 {name=l126 lab=reset_b}
C {lab_pin.sym} 20 1170 0 0 {name=l127 lab=dvdd}
C {lab_pin.sym} 20 1200 0 0 {name=l128 lab=dvdd}
T {M31: precharges 2.5 pF in a few ns} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=M32 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1230 0 0 {name=l129 lab=sum_n}
C {lab_pin.sym} 480 1200 0 0 {name=l130 lab=reset_b}
C {lab_pin.sym} 520 1170 0 0 {name=l131 lab=dvdd}
C {lab_pin.sym} 520 1200 0 0 {name=l132 lab=dvdd}
T {M32: precharges 2.5 pF in a few ns} 440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=M33 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 0 {name=l133 lab=sum_n}
C {lab_pin.sym} 980 1200 0 0 {name=l134 lab=reset_b}
C {lab_pin.sym} 1020 1170 0 0 {name=l135 lab=sum_p}
C {lab_pin.sym} 1020 1200 0 0 {name=l136 lab=dvdd}
T {M33: equalises both integrators} 940 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l137 lab=in_late_n}
C {lab_pin.sym} 1500 1230 0 0 {name=l138 lab=vss}
T {C3: to the lag gate, 5 um} 1440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1200 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l139 lab=ref_late_n}
C {lab_pin.sym} 2000 1230 0 0 {name=l140 lab=vss}
T {C4: to the lead gate, 5 um} 1940 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 1200 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2500 1170 0 0 {name=l141 lab=sum_p}
C {lab_pin.sym} 2500 1230 0 0 {name=l142 lab=vss}
T {C5: to the readout, 20 um} 2440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1200 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 1170 0 0 {name=l143 lab=sum_n}
C {lab_pin.sym} 3000 1230 0 0 {name=l144 lab=vss}
T {C6: to the readout, 20 um} 2940 1250 0 0 0.2 0.2 {}
