v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=data}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=clock}
C {opin.sym} -400 -560 0 0 {name=p3 lab=gate_p}
C {opin.sym} -400 -540 0 0 {name=p4 lab=gate_n}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=dvdd}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=vss}
T {Sulvane retiming flip-flop and switch driver} -400 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=clock_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clock}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=dvdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=dvdd}
T {M1a-d: four 2u devices, clock inverter for the slave's PMOS half} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M1b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=clock_b}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=clock}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=dvdd}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M1c l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=clock_b}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=clock}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=dvdd}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M1d l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=clock_b}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=clock}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=dvdd}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=clock_b}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=clock}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {M2a-d: four 1u devices, half of M1} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=clock_b}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=clock}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=clock_b}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=clock}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M2d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=clock_b}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=clock}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l33 lab=data}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=clock_b}
C {lab_pin.sym} 820 230 0 0 {name=l35 lab=master}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=vss}
T {M5: 0.8u, master input gate, data settle half a cycle early} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l37 lab=data}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=clock}
C {lab_pin.sym} 1220 170 0 0 {name=l39 lab=master}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=dvdd}
T {M6: 1.2u, PMOS half of the input gate} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M7 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l41 lab=master_b}
C {lab_pin.sym} 1580 200 0 0 {name=l42 lab=master}
C {lab_pin.sym} 1620 170 0 0 {name=l43 lab=dvdd}
C {lab_pin.sym} 1620 200 0 0 {name=l44 lab=dvdd}
T {M7: 2.4u, holds master_b against the slave's kick through M11/M12} 1640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l45 lab=master_b}
C {lab_pin.sym} 1980 200 0 0 {name=l46 lab=master}
C {lab_pin.sym} 2020 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l48 lab=vss}
T {M8: 1.5u, with M7} 2040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M9 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l49 lab=master_buffered}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=master_b}
C {lab_pin.sym} 20 370 0 0 {name=l51 lab=dvdd}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=dvdd}
T {M9: 3u, drives M13/M14} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M10 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l53 lab=master_buffered}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=master_b}
C {lab_pin.sym} 420 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l56 lab=vss}
T {M10: 2u, with M9} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M11a l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l57 lab=master_out}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=master_b}
C {lab_pin.sym} 820 370 0 0 {name=l59 lab=dvdd}
C {lab_pin.sym} 820 400 0 0 {name=l60 lab=dvdd}
T {M11a-d: four 1.5u devices, charge the slave through M21/M22} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M11b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l61 lab=master_out}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=master_b}
C {lab_pin.sym} 1220 370 0 0 {name=l63 lab=dvdd}
C {lab_pin.sym} 1220 400 0 0 {name=l64 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=M11c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 430 0 0 {name=l65 lab=master_out}
C {lab_pin.sym} 1580 400 0 0 {name=l66 lab=master_b}
C {lab_pin.sym} 1620 370 0 0 {name=l67 lab=dvdd}
C {lab_pin.sym} 1620 400 0 0 {name=l68 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=M11d l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 430 0 0 {name=l69 lab=master_out}
C {lab_pin.sym} 1980 400 0 0 {name=l70 lab=master_b}
C {lab_pin.sym} 2020 370 0 0 {name=l71 lab=dvdd}
C {lab_pin.sym} 2020 400 0 0 {name=l72 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M12a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=master_out}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=master_b}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vss}
T {M12a-d: four 1u devices, discharge the slave} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M12b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l77 lab=master_out}
C {lab_pin.sym} 380 600 0 0 {name=l78 lab=master_b}
C {lab_pin.sym} 420 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M12c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l81 lab=master_out}
C {lab_pin.sym} 780 600 0 0 {name=l82 lab=master_b}
C {lab_pin.sym} 820 630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M12d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l85 lab=master_out}
C {lab_pin.sym} 1180 600 0 0 {name=l86 lab=master_b}
C {lab_pin.sym} 1220 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M13a l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l89 lab=master_out_b}
C {lab_pin.sym} 1580 600 0 0 {name=l90 lab=master_buffered}
C {lab_pin.sym} 1620 570 0 0 {name=l91 lab=dvdd}
C {lab_pin.sym} 1620 600 0 0 {name=l92 lab=dvdd}
T {M13a-d: twin of M11 for the other slave side} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M13b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l93 lab=master_out_b}
C {lab_pin.sym} 1980 600 0 0 {name=l94 lab=master_buffered}
C {lab_pin.sym} 2020 570 0 0 {name=l95 lab=dvdd}
C {lab_pin.sym} 2020 600 0 0 {name=l96 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M13c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l97 lab=master_out_b}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=master_buffered}
C {lab_pin.sym} 20 770 0 0 {name=l99 lab=dvdd}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=M13d l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l101 lab=master_out_b}
C {lab_pin.sym} 380 800 0 0 {name=l102 lab=master_buffered}
C {lab_pin.sym} 420 770 0 0 {name=l103 lab=dvdd}
C {lab_pin.sym} 420 800 0 0 {name=l104 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M14a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l105 lab=master_out_b}
C {lab_pin.sym} 780 800 0 0 {name=l106 lab=master_buffered}
C {lab_pin.sym} 820 830 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l108 lab=vss}
T {M14a-d: twin of M12} 840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M14b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l109 lab=master_out_b}
C {lab_pin.sym} 1180 800 0 0 {name=l110 lab=master_buffered}
C {lab_pin.sym} 1220 830 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=M14c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l113 lab=master_out_b}
C {lab_pin.sym} 1580 800 0 0 {name=l114 lab=master_buffered}
C {lab_pin.sym} 1620 830 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=M14d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l117 lab=master_out_b}
C {lab_pin.sym} 1980 800 0 0 {name=l118 lab=master_buffered}
C {lab_pin.sym} 2020 830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l121 lab=master_feedback}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=master_b}
C {lab_pin.sym} 20 970 0 0 {name=l123 lab=dvdd}
C {lab_pin.sym} 20 1000 0 0 {name=l124 lab=dvdd}
T {M15: minimum, keeper only} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l125 lab=master_feedback}
C {lab_pin.sym} 380 1000 0 0 {name=l126 lab=master_b}
C {lab_pin.sym} 420 1030 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=l128 lab=vss}
T {M16: minimum, keeper only} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l129 lab=master_feedback}
C {lab_pin.sym} 780 1000 0 0 {name=l130 lab=clock}
C {lab_pin.sym} 820 1030 0 0 {name=l131 lab=master}
C {lab_pin.sym} 820 1000 0 0 {name=l132 lab=vss}
T {M17: minimum, closes the keeper while clock is high} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l133 lab=master_feedback}
C {lab_pin.sym} 1180 1000 0 0 {name=l134 lab=clock_b}
C {lab_pin.sym} 1220 970 0 0 {name=l135 lab=master}
C {lab_pin.sym} 1220 1000 0 0 {name=l136 lab=dvdd}
T {M18: minimum, PMOS half of the keeper gate} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=M19a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l137 lab=master_out_b}
C {lab_pin.sym} 1580 1000 0 0 {name=l138 lab=clock}
C {lab_pin.sym} 1620 1030 0 0 {name=l139 lab=slave_b}
C {lab_pin.sym} 1620 1000 0 0 {name=l140 lab=vss}
T {M19a-d: four 1u devices, slave gate opened straight from the group clock} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=M19b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l141 lab=master_out_b}
C {lab_pin.sym} 1980 1000 0 0 {name=l142 lab=clock}
C {lab_pin.sym} 2020 1030 0 0 {name=l143 lab=slave_b}
C {lab_pin.sym} 2020 1000 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M19c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l145 lab=master_out_b}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=clock}
C {lab_pin.sym} 20 1230 0 0 {name=l147 lab=slave_b}
C {lab_pin.sym} 20 1200 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M19d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l149 lab=master_out_b}
C {lab_pin.sym} 380 1200 0 0 {name=l150 lab=clock}
C {lab_pin.sym} 420 1230 0 0 {name=l151 lab=slave_b}
C {lab_pin.sym} 420 1200 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M20a l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=l153 lab=master_out_b}
C {lab_pin.sym} 780 1200 0 0 {name=l154 lab=clock_b}
C {lab_pin.sym} 820 1170 0 0 {name=l155 lab=slave_b}
C {lab_pin.sym} 820 1200 0 0 {name=l156 lab=dvdd}
T {M20a-d: four 1.5u devices, PMOS half} 840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M20b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l157 lab=master_out_b}
C {lab_pin.sym} 1180 1200 0 0 {name=l158 lab=clock_b}
C {lab_pin.sym} 1220 1170 0 0 {name=l159 lab=slave_b}
C {lab_pin.sym} 1220 1200 0 0 {name=l160 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=M20c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l161 lab=master_out_b}
C {lab_pin.sym} 1580 1200 0 0 {name=l162 lab=clock_b}
C {lab_pin.sym} 1620 1170 0 0 {name=l163 lab=slave_b}
C {lab_pin.sym} 1620 1200 0 0 {name=l164 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=M20d l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 0 {name=l165 lab=master_out_b}
C {lab_pin.sym} 1980 1200 0 0 {name=l166 lab=clock_b}
C {lab_pin.sym} 2020 1170 0 0 {name=l167 lab=slave_b}
C {lab_pin.sym} 2020 1200 0 0 {name=l168 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M21a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l169 lab=master_out}
C {lab_pin.sym} -20 1400 0 0 {name=l170 lab=clock}
C {lab_pin.sym} 20 1430 0 0 {name=l171 lab=slave}
C {lab_pin.sym} 20 1400 0 0 {name=l172 lab=vss}
T {M21a-d: twin of M19} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=M21b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l173 lab=master_out}
C {lab_pin.sym} 380 1400 0 0 {name=l174 lab=clock}
C {lab_pin.sym} 420 1430 0 0 {name=l175 lab=slave}
C {lab_pin.sym} 420 1400 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=M21c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l177 lab=master_out}
C {lab_pin.sym} 780 1400 0 0 {name=l178 lab=clock}
C {lab_pin.sym} 820 1430 0 0 {name=l179 lab=slave}
C {lab_pin.sym} 820 1400 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=M21d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l181 lab=master_out}
C {lab_pin.sym} 1180 1400 0 0 {name=l182 lab=clock}
C {lab_pin.sym} 1220 1430 0 0 {name=l183 lab=slave}
C {lab_pin.sym} 1220 1400 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=M22a l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1430 0 0 {name=l185 lab=master_out}
C {lab_pin.sym} 1580 1400 0 0 {name=l186 lab=clock_b}
C {lab_pin.sym} 1620 1370 0 0 {name=l187 lab=slave}
C {lab_pin.sym} 1620 1400 0 0 {name=l188 lab=dvdd}
T {M22a-d: twin of M20} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1400 0 0 {name=M22b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1430 0 0 {name=l189 lab=master_out}
C {lab_pin.sym} 1980 1400 0 0 {name=l190 lab=clock_b}
C {lab_pin.sym} 2020 1370 0 0 {name=l191 lab=slave}
C {lab_pin.sym} 2020 1400 0 0 {name=l192 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M22c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l193 lab=master_out}
C {lab_pin.sym} -20 1600 0 0 {name=l194 lab=clock_b}
C {lab_pin.sym} 20 1570 0 0 {name=l195 lab=slave}
C {lab_pin.sym} 20 1600 0 0 {name=l196 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=M22d l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1630 0 0 {name=l197 lab=master_out}
C {lab_pin.sym} 380 1600 0 0 {name=l198 lab=clock_b}
C {lab_pin.sym} 420 1570 0 0 {name=l199 lab=slave}
C {lab_pin.sym} 420 1600 0 0 {name=l200 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=M23 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1630 0 0 {name=l201 lab=slave}
C {lab_pin.sym} 780 1600 0 0 {name=l202 lab=slave_b}
C {lab_pin.sym} 820 1570 0 0 {name=l203 lab=dvdd}
C {lab_pin.sym} 820 1600 0 0 {name=l204 lab=dvdd}
T {M23: 0.15u/0.3u, weak so the slave gates overwrite it} 840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=M24 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l205 lab=slave}
C {lab_pin.sym} 1180 1600 0 0 {name=l206 lab=slave_b}
C {lab_pin.sym} 1220 1630 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l208 lab=vss}
T {M24: 0.15u/0.3u, weak keeper} 1240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=M25 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1630 0 0 {name=l209 lab=slave_b}
C {lab_pin.sym} 1580 1600 0 0 {name=l210 lab=slave}
C {lab_pin.sym} 1620 1570 0 0 {name=l211 lab=dvdd}
C {lab_pin.sym} 1620 1600 0 0 {name=l212 lab=dvdd}
T {M25: twin of M23} 1640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=M26 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l213 lab=slave_b}
C {lab_pin.sym} 1980 1600 0 0 {name=l214 lab=slave}
C {lab_pin.sym} 2020 1630 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 2020 1600 0 0 {name=l216 lab=vss}
T {M26: twin of M24} 2040 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M27a l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l217 lab=gate_n}
C {lab_pin.sym} -20 1800 0 0 {name=l218 lab=slave_b}
C {lab_pin.sym} 20 1770 0 0 {name=l219 lab=dvdd}
C {lab_pin.sym} 20 1800 0 0 {name=l220 lab=dvdd}
T {M27a-d: four 2.5u devices, fast rise into the switch gate (about 40 fF with wiring)} 40 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=M27b l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1830 0 0 {name=l221 lab=gate_n}
C {lab_pin.sym} 380 1800 0 0 {name=l222 lab=slave_b}
C {lab_pin.sym} 420 1770 0 0 {name=l223 lab=dvdd}
C {lab_pin.sym} 420 1800 0 0 {name=l224 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=M27c l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1830 0 0 {name=l225 lab=gate_n}
C {lab_pin.sym} 780 1800 0 0 {name=l226 lab=slave_b}
C {lab_pin.sym} 820 1770 0 0 {name=l227 lab=dvdd}
C {lab_pin.sym} 820 1800 0 0 {name=l228 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=M27d l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 0 {name=l229 lab=gate_n}
C {lab_pin.sym} 1180 1800 0 0 {name=l230 lab=slave_b}
C {lab_pin.sym} 1220 1770 0 0 {name=l231 lab=dvdd}
C {lab_pin.sym} 1220 1800 0 0 {name=l232 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=M28a l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l233 lab=gate_n}
C {lab_pin.sym} 1580 1800 0 0 {name=l234 lab=slave_b}
C {lab_pin.sym} 1620 1830 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 1620 1800 0 0 {name=l236 lab=vss}
T {M28a-d: four 0.75u devices; the slower fall lifts the crossing of the two gates} 1640 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=M28b l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l237 lab=gate_n}
C {lab_pin.sym} 1980 1800 0 0 {name=l238 lab=slave_b}
C {lab_pin.sym} 2020 1830 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 2020 1800 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=M28c l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l241 lab=gate_n}
C {lab_pin.sym} -20 2000 0 0 {name=l242 lab=slave_b}
C {lab_pin.sym} 20 2030 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=M28d l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l245 lab=gate_n}
C {lab_pin.sym} 380 2000 0 0 {name=l246 lab=slave_b}
C {lab_pin.sym} 420 2030 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 420 2000 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=M29a l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2030 0 0 {name=l249 lab=gate_p}
C {lab_pin.sym} 780 2000 0 0 {name=l250 lab=slave}
C {lab_pin.sym} 820 1970 0 0 {name=l251 lab=dvdd}
C {lab_pin.sym} 820 2000 0 0 {name=l252 lab=dvdd}
T {M29a-d: twin of M27} 840 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=M29b l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2030 0 0 {name=l253 lab=gate_p}
C {lab_pin.sym} 1180 2000 0 0 {name=l254 lab=slave}
C {lab_pin.sym} 1220 1970 0 0 {name=l255 lab=dvdd}
C {lab_pin.sym} 1220 2000 0 0 {name=l256 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2000 0 0 {name=M29c l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2030 0 0 {name=l257 lab=gate_p}
C {lab_pin.sym} 1580 2000 0 0 {name=l258 lab=slave}
C {lab_pin.sym} 1620 1970 0 0 {name=l259 lab=dvdd}
C {lab_pin.sym} 1620 2000 0 0 {name=l260 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2000 0 0 {name=M29d l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2030 0 0 {name=l261 lab=gate_p}
C {lab_pin.sym} 1980 2000 0 0 {name=l262 lab=slave}
C {lab_pin.sym} 2020 1970 0 0 {name=l263 lab=dvdd}
C {lab_pin.sym} 2020 2000 0 0 {name=l264 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=M30a l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l265 lab=gate_p}
C {lab_pin.sym} -20 2200 0 0 {name=l266 lab=slave}
C {lab_pin.sym} 20 2230 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 20 2200 0 0 {name=l268 lab=vss}
T {M30a-d: twin of M28} 40 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2200 0 0 {name=M30b l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2170 0 0 {name=l269 lab=gate_p}
C {lab_pin.sym} 380 2200 0 0 {name=l270 lab=slave}
C {lab_pin.sym} 420 2230 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 420 2200 0 0 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2200 0 0 {name=M30c l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2170 0 0 {name=l273 lab=gate_p}
C {lab_pin.sym} 780 2200 0 0 {name=l274 lab=slave}
C {lab_pin.sym} 820 2230 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 820 2200 0 0 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2200 0 0 {name=M30d l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 0 {name=l277 lab=gate_p}
C {lab_pin.sym} 1180 2200 0 0 {name=l278 lab=slave}
C {lab_pin.sym} 1220 2230 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 1220 2200 0 0 {name=l280 lab=vss}
