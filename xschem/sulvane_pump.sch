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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=both_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in_rise}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=dvdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=dvdd}
T {M1: end gate, the pulse ends a fixed delay after the later edge, so that delay is the same for lead and lag} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l5 lab=both_b}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=ref_rise}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=dvdd}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=dvdd}
T {M2: end gate, the pulse ends a fixed delay after the later edge, so that delay is the same for lead and lag} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=both_b}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=in_rise}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=both_a}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vss}
T {M3: end gate, one of two stacks with their inputs in opposite order, so both edges see the same load} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=both_a}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=ref_rise}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vss}
T {M4: end gate, one of two stacks with their inputs in opposite order, so both edges see the same load} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M5 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=both_b}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=ref_rise}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=both_c}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
T {M5: end gate, one of two stacks with their inputs in opposite order, so both edges see the same load} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=M6 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l21 lab=both_c}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=in_rise}
C {lab_pin.sym} 2520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=vss}
T {M6: end gate, one of two stacks with their inputs in opposite order, so both edges see the same load} 2440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=M7 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l25 lab=end_delay}
C {lab_pin.sym} 2980 0 0 0 {name=l26 lab=both_b}
C {lab_pin.sym} 3020 -30 0 0 {name=l27 lab=dvdd}
C {lab_pin.sym} 3020 0 0 0 {name=l28 lab=dvdd}
T {M7: end delay, sets the pulse near 90 ps, long enough to be whole at every corner} 2940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=M8 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l29 lab=end_delay}
C {lab_pin.sym} 3480 0 0 0 {name=l30 lab=both_b}
C {lab_pin.sym} 3520 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 3520 0 0 0 {name=l32 lab=vss}
T {M8: end delay, sets the pulse near 90 ps, long enough to be whole at every corner} 3440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M9 w=12u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=end_n}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=end_delay}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=dvdd}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=dvdd}
T {M9: drives both pulse gates, 24 um of gate} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M10 w=6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l37 lab=end_n}
C {lab_pin.sym} 480 300 0 0 {name=l38 lab=end_delay}
C {lab_pin.sym} 520 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l40 lab=vss}
T {M10: drives both pulse gates, 24 um of gate} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M11 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l41 lab=lead_b}
C {lab_pin.sym} 980 300 0 0 {name=l42 lab=in_rise}
C {lab_pin.sym} 1020 270 0 0 {name=l43 lab=dvdd}
C {lab_pin.sym} 1020 300 0 0 {name=l44 lab=dvdd}
T {M11: lead gate, low from the group's edge to the common end} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=M12 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l45 lab=lead_b}
C {lab_pin.sym} 1480 300 0 0 {name=l46 lab=end_n}
C {lab_pin.sym} 1520 270 0 0 {name=l47 lab=dvdd}
C {lab_pin.sym} 1520 300 0 0 {name=l48 lab=dvdd}
T {M12: lead gate, low from the group's edge to the common end} 1440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M13 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l49 lab=lead_b}
C {lab_pin.sym} 1980 300 0 0 {name=l50 lab=end_n}
C {lab_pin.sym} 2020 330 0 0 {name=l51 lab=lead_stack}
C {lab_pin.sym} 2020 300 0 0 {name=l52 lab=vss}
T {M13: lead gate, the end at the top keeps the load on in_rise fixed} 1940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 300 0 0 {name=M14 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 270 0 0 {name=l53 lab=lead_stack}
C {lab_pin.sym} 2480 300 0 0 {name=l54 lab=in_rise}
C {lab_pin.sym} 2520 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2520 300 0 0 {name=l56 lab=vss}
T {M14: lead gate, the starting edge at the bottom} 2440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 300 0 0 {name=M15 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 330 0 0 {name=l57 lab=lead}
C {lab_pin.sym} 2980 300 0 0 {name=l58 lab=lead_b}
C {lab_pin.sym} 3020 270 0 0 {name=l59 lab=dvdd}
C {lab_pin.sym} 3020 300 0 0 {name=l60 lab=dvdd}
T {M15: restores the pulse for the steering pair} 2940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 300 0 0 {name=M16 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 270 0 0 {name=l61 lab=lead}
C {lab_pin.sym} 3480 300 0 0 {name=l62 lab=lead_b}
C {lab_pin.sym} 3520 330 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 3520 300 0 0 {name=l64 lab=vss}
T {M16: restores the pulse for the steering pair} 3440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M17 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l65 lab=lag_b}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=ref_rise}
C {lab_pin.sym} 20 570 0 0 {name=l67 lab=dvdd}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=dvdd}
T {M17: lag gate, low from the replica's edge to the common end} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=M18 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 630 0 0 {name=l69 lab=lag_b}
C {lab_pin.sym} 480 600 0 0 {name=l70 lab=end_n}
C {lab_pin.sym} 520 570 0 0 {name=l71 lab=dvdd}
C {lab_pin.sym} 520 600 0 0 {name=l72 lab=dvdd}
T {M18: lag gate, low from the replica's edge to the common end} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M19 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l73 lab=lag_b}
C {lab_pin.sym} 980 600 0 0 {name=l74 lab=end_n}
C {lab_pin.sym} 1020 630 0 0 {name=l75 lab=lag_stack}
C {lab_pin.sym} 1020 600 0 0 {name=l76 lab=vss}
T {M19: lag gate, the end at the top keeps the load on ref_rise fixed} 940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M20 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l77 lab=lag_stack}
C {lab_pin.sym} 1480 600 0 0 {name=l78 lab=ref_rise}
C {lab_pin.sym} 1520 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l80 lab=vss}
T {M20: lag gate, the starting edge at the bottom} 1440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M21 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l81 lab=lag}
C {lab_pin.sym} 1980 600 0 0 {name=l82 lab=lag_b}
C {lab_pin.sym} 2020 570 0 0 {name=l83 lab=dvdd}
C {lab_pin.sym} 2020 600 0 0 {name=l84 lab=dvdd}
T {M21: restores the pulse for the steering pair} 1940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=M22 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 570 0 0 {name=l85 lab=lag}
C {lab_pin.sym} 2480 600 0 0 {name=l86 lab=lag_b}
C {lab_pin.sym} 2520 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2520 600 0 0 {name=l88 lab=vss}
T {M22: restores the pulse for the steering pair} 2440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 600 0 0 {name=M23 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 0 {name=l89 lab=sum_n}
C {lab_pin.sym} 2980 600 0 0 {name=l90 lab=lead}
C {lab_pin.sym} 3020 630 0 0 {name=l91 lab=lead_tail}
C {lab_pin.sym} 3020 600 0 0 {name=l92 lab=vss}
T {M23: steers the lead current into its integrator} 2940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 600 0 0 {name=M24 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 570 0 0 {name=l93 lab=dvdd}
C {lab_pin.sym} 3480 600 0 0 {name=l94 lab=lead_b}
C {lab_pin.sym} 3520 630 0 0 {name=l95 lab=lead_tail}
C {lab_pin.sym} 3520 600 0 0 {name=l96 lab=vss}
T {M24: dumps the lead current between pulses, so the sink never leaves saturation} 3440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M25 w=12.8u l=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=lead_tail}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=pump_bias}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=vss}
T {M25: 100 uA, 51 um2 keeps the sinks within about 1% of each other} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=M26 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 0 {name=l101 lab=sum_p}
C {lab_pin.sym} 480 900 0 0 {name=l102 lab=lag}
C {lab_pin.sym} 520 930 0 0 {name=l103 lab=lag_tail}
C {lab_pin.sym} 520 900 0 0 {name=l104 lab=vss}
T {M26: steers the lag current into its integrator} 440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=M27 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l105 lab=dvdd}
C {lab_pin.sym} 980 900 0 0 {name=l106 lab=lag_b}
C {lab_pin.sym} 1020 930 0 0 {name=l107 lab=lag_tail}
C {lab_pin.sym} 1020 900 0 0 {name=l108 lab=vss}
T {M27: dumps the lag current between pulses, so the sink never leaves saturation} 940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=M28 w=12.8u l=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l109 lab=lag_tail}
C {lab_pin.sym} 1480 900 0 0 {name=l110 lab=pump_bias}
C {lab_pin.sym} 1520 930 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1520 900 0 0 {name=l112 lab=vss}
T {M28: 100 uA, 51 um2 keeps the sinks within about 1% of each other} 1440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 900 0 0 {name=C1 model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 0 {name=l113 lab=sum_p}
C {lab_pin.sym} 2000 930 0 0 {name=l114 lab=vss}
T {C1: 2.5 pF, 100 events of common charge stay within 0.4 V} 1940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 900 0 0 {name=C2 model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 870 0 0 {name=l115 lab=sum_n}
C {lab_pin.sym} 2500 930 0 0 {name=l116 lab=vss}
T {C2: 2.5 pF, 100 events of common charge stay within 0.4 V} 2440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 900 0 0 {name=M29 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 930 0 0 {name=l117 lab=sum_p}
C {lab_pin.sym} 2980 900 0 0 {name=l118 lab=reset_b}
C {lab_pin.sym} 3020 870 0 0 {name=l119 lab=dvdd}
C {lab_pin.sym} 3020 900 0 0 {name=l120 lab=dvdd}
T {M29: precharges 2.5 pF in a few ns} 2940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 900 0 0 {name=M30 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 930 0 0 {name=l121 lab=sum_n}
C {lab_pin.sym} 3480 900 0 0 {name=l122 lab=reset_b}
C {lab_pin.sym} 3520 870 0 0 {name=l123 lab=dvdd}
C {lab_pin.sym} 3520 900 0 0 {name=l124 lab=dvdd}
T {M30: precharges 2.5 pF in a few ns} 3440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M31 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l125 lab=sum_n}
C {lab_pin.sym} -20 1200 0 0 {name=l126 lab=reset_b}
C {lab_pin.sym} 20 1170 0 0 {name=l127 lab=sum_p}
C {lab_pin.sym} 20 1200 0 0 {name=l128 lab=dvdd}
T {M31: equalises both integrators} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1200 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 1170 0 0 {name=l129 lab=end_n}
C {lab_pin.sym} 500 1230 0 0 {name=l130 lab=vss}
T {C3: to both pulse gates, 10 um} 440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1200 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l131 lab=both_b}
C {lab_pin.sym} 1000 1230 0 0 {name=l132 lab=vss}
T {C4: end gate, 5 um} 940 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l133 lab=sum_p}
C {lab_pin.sym} 1500 1230 0 0 {name=l134 lab=vss}
T {C5: to the readout, 20 um} 1440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1200 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l135 lab=sum_n}
C {lab_pin.sym} 2000 1230 0 0 {name=l136 lab=vss}
T {C6: to the readout, 20 um} 1940 1250 0 0 0.2 0.2 {}
