v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=clock_in}
C {opin.sym} -400 -580 0 0 {name=p2 lab=clock_out}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=trim0}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=trim1}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=trim2}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=trim3}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=vstarve_n}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=vstarve_p}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=dvdd}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=vss}
T {Sulvane delay buffer} -400 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=pull_up}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vstarve_p}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=dvdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=dvdd}
T {M1: 8u/1u, four times the 2u/1u reference so it mirrors 125.5 uA, wide for matching} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=starved}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=clock_in}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=pull_up}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=dvdd}
T {M2: 2u, switch well out of the way of the M1 current} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=starved}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=clock_in}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=pull_down}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {M3a-d: four 0.5u switches; they start the timed fall, so each draws its own length error} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=starved}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=clock_in}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=pull_down}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M3c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=starved}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=clock_in}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=pull_down}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M3d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=starved}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=clock_in}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=pull_down}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=pull_down}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=vstarve_n}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
T {M4: 4u/1u, four times the 1u/1u reference so it sinks 125.5 uA, wide for matching} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M5 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=load0}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=starved}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=load0}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=vss}
T {M5: one 0.3u/0.2u finger, one 2.2 ps unit; channel held low to switch it in} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M6 l=0.2u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l33 lab=load1}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=starved}
C {lab_pin.sym} 820 230 0 0 {name=l35 lab=load1}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=vss}
T {M6: two unit fingers} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M7 l=0.2u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l37 lab=load2}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=starved}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=load2}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=vss}
T {M7: four unit fingers} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M8 l=0.2u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l41 lab=load3}
C {lab_pin.sym} 1580 200 0 0 {name=l42 lab=starved}
C {lab_pin.sym} 1620 230 0 0 {name=l43 lab=load3}
C {lab_pin.sym} 1620 200 0 0 {name=l44 lab=vss}
T {M8: eight unit fingers} 1640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l45 lab=load0}
C {lab_pin.sym} 1980 200 0 0 {name=l46 lab=trim0}
C {lab_pin.sym} 2020 170 0 0 {name=l47 lab=dvdd}
C {lab_pin.sym} 2020 200 0 0 {name=l48 lab=dvdd}
T {M9: one 0.3u finger a unit, so every unit sees the same hold resistance} 2040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=load0}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=trim0}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
T {M10: holds load0 low against the unit's displacement current} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M11 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l53 lab=load1}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=trim1}
C {lab_pin.sym} 420 370 0 0 {name=l55 lab=dvdd}
C {lab_pin.sym} 420 400 0 0 {name=l56 lab=dvdd}
T {M11: as M9, two fingers} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M12 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l57 lab=load1}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=trim1}
C {lab_pin.sym} 820 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l60 lab=vss}
T {M12: as M10, two fingers} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M13 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l61 lab=load2}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=trim2}
C {lab_pin.sym} 1220 370 0 0 {name=l63 lab=dvdd}
C {lab_pin.sym} 1220 400 0 0 {name=l64 lab=dvdd}
T {M13: as M9, four fingers} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M14 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l65 lab=load2}
C {lab_pin.sym} 1580 400 0 0 {name=l66 lab=trim2}
C {lab_pin.sym} 1620 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l68 lab=vss}
T {M14: as M10, four fingers} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=M15 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 430 0 0 {name=l69 lab=load3}
C {lab_pin.sym} 1980 400 0 0 {name=l70 lab=trim3}
C {lab_pin.sym} 2020 370 0 0 {name=l71 lab=dvdd}
C {lab_pin.sym} 2020 400 0 0 {name=l72 lab=dvdd}
T {M15: as M9, eight fingers} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M16 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=load3}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=trim3}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vss}
T {M16: as M10, eight fingers} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M17 l=0.13u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l77 lab=restored}
C {lab_pin.sym} 380 600 0 0 {name=l78 lab=starved}
C {lab_pin.sym} 420 570 0 0 {name=l79 lab=dvdd}
C {lab_pin.sym} 420 600 0 0 {name=l80 lab=dvdd}
T {M17: 2u; larger cuts its trip-point spread on the slow ramp but shrinks the code range (4u/2u left 25 ps at typical)} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M18 l=0.13u w=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l81 lab=restored}
C {lab_pin.sym} 780 600 0 0 {name=l82 lab=starved}
C {lab_pin.sym} 820 630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l84 lab=vss}
T {M18: 1u, half of M17} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M19a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l85 lab=drive}
C {lab_pin.sym} 1180 600 0 0 {name=l86 lab=restored}
C {lab_pin.sym} 1220 570 0 0 {name=l87 lab=dvdd}
C {lab_pin.sym} 1220 600 0 0 {name=l88 lab=dvdd}
T {M19a-d: four 2u devices, fan-out near four} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M19b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l89 lab=drive}
C {lab_pin.sym} 1580 600 0 0 {name=l90 lab=restored}
C {lab_pin.sym} 1620 570 0 0 {name=l91 lab=dvdd}
C {lab_pin.sym} 1620 600 0 0 {name=l92 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M19c l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l93 lab=drive}
C {lab_pin.sym} 1980 600 0 0 {name=l94 lab=restored}
C {lab_pin.sym} 2020 570 0 0 {name=l95 lab=dvdd}
C {lab_pin.sym} 2020 600 0 0 {name=l96 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M19d l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l97 lab=drive}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=restored}
C {lab_pin.sym} 20 770 0 0 {name=l99 lab=dvdd}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M20a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l101 lab=drive}
C {lab_pin.sym} 380 800 0 0 {name=l102 lab=restored}
C {lab_pin.sym} 420 830 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l104 lab=vss}
T {M20a-d: four 1u devices, half of M19} 440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M20b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l105 lab=drive}
C {lab_pin.sym} 780 800 0 0 {name=l106 lab=restored}
C {lab_pin.sym} 820 830 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M20c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l109 lab=drive}
C {lab_pin.sym} 1180 800 0 0 {name=l110 lab=restored}
C {lab_pin.sym} 1220 830 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=M20d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l113 lab=drive}
C {lab_pin.sym} 1580 800 0 0 {name=l114 lab=restored}
C {lab_pin.sym} 1620 830 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=M21a l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 830 0 0 {name=l117 lab=clock_out}
C {lab_pin.sym} 1980 800 0 0 {name=l118 lab=drive}
C {lab_pin.sym} 2020 770 0 0 {name=l119 lab=dvdd}
C {lab_pin.sym} 2020 800 0 0 {name=l120 lab=dvdd}
T {M21a-d: four 7.5u devices, sharp rise into four cells and their wiring} 2040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M21b l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l121 lab=clock_out}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=drive}
C {lab_pin.sym} 20 970 0 0 {name=l123 lab=dvdd}
C {lab_pin.sym} 20 1000 0 0 {name=l124 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=M21c l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l125 lab=clock_out}
C {lab_pin.sym} 380 1000 0 0 {name=l126 lab=drive}
C {lab_pin.sym} 420 970 0 0 {name=l127 lab=dvdd}
C {lab_pin.sym} 420 1000 0 0 {name=l128 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=M21d l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l129 lab=clock_out}
C {lab_pin.sym} 780 1000 0 0 {name=l130 lab=drive}
C {lab_pin.sym} 820 970 0 0 {name=l131 lab=dvdd}
C {lab_pin.sym} 820 1000 0 0 {name=l132 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=M22a l=0.13u w=3.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l133 lab=clock_out}
C {lab_pin.sym} 1180 1000 0 0 {name=l134 lab=drive}
C {lab_pin.sym} 1220 1030 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l136 lab=vss}
T {M22a-d: four 3.75u devices, half of M21} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=M22b l=0.13u w=3.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l137 lab=clock_out}
C {lab_pin.sym} 1580 1000 0 0 {name=l138 lab=drive}
C {lab_pin.sym} 1620 1030 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1620 1000 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=M22c l=0.13u w=3.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l141 lab=clock_out}
C {lab_pin.sym} 1980 1000 0 0 {name=l142 lab=drive}
C {lab_pin.sym} 2020 1030 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2020 1000 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M22d l=0.13u w=3.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l145 lab=clock_out}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=drive}
C {lab_pin.sym} 20 1230 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l149 lab=starved}
C {lab_pin.sym} 400 1230 0 0 {name=l150 lab=vss}
T {C1: 1 fF, wire over the load fingers} 440 1140 0 0 0.2 0.2 {}
