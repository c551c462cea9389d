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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=clock_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clock}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=dvdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=dvdd}
T {M1: 0.6u, small clock input, about 1.5 fF with M2} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=clock_b}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=clock}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {M2: 0.3u, half of M1} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=clock_inner}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=clock_b}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=dvdd}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=dvdd}
T {M3: 1.2u, drives the eight transmission-gate devices} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=clock_inner}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=clock_b}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {M4: 0.6u, half of M3} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=data}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=clock_b}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=master}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {M5: 0.4u, master input gate, data is a full cycle early} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=data}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=clock_inner}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=master}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=dvdd}
T {M6: 0.6u, PMOS half of the input gate} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=master_b}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=master}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=dvdd}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=dvdd}
T {M7: 0.8u, same as every master inverter} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=master_b}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=master}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=vss}
T {M8: 0.5u, same as every master inverter} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l33 lab=master_buffered}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=master_b}
C {lab_pin.sym} 820 170 0 0 {name=l35 lab=dvdd}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=dvdd}
T {M9: 0.8u, so both slave drives come from inverter-driven nodes} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l37 lab=master_buffered}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=master_b}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=vss}
T {M10: 0.5u, as M8} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l41 lab=master_out}
C {lab_pin.sym} 1580 200 0 0 {name=l42 lab=master_b}
C {lab_pin.sym} 1620 170 0 0 {name=l43 lab=dvdd}
C {lab_pin.sym} 1620 200 0 0 {name=l44 lab=dvdd}
T {M11: 0.8u, drives slave through M19/M20} 1640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l45 lab=master_out}
C {lab_pin.sym} 1980 200 0 0 {name=l46 lab=master_b}
C {lab_pin.sym} 2020 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l48 lab=vss}
T {M12: 0.5u, as M8} 2040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l49 lab=master_out_b}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=master_buffered}
C {lab_pin.sym} 20 370 0 0 {name=l51 lab=dvdd}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=dvdd}
T {M13: 0.8u, twin of M11 for the other slave side} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l53 lab=master_out_b}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=master_buffered}
C {lab_pin.sym} 420 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l56 lab=vss}
T {M14: 0.5u, twin of M12} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l57 lab=master_feedback}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=master_b}
C {lab_pin.sym} 820 370 0 0 {name=l59 lab=dvdd}
C {lab_pin.sym} 820 400 0 0 {name=l60 lab=dvdd}
T {M15: minimum, keeper only} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l61 lab=master_feedback}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=master_b}
C {lab_pin.sym} 1220 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l64 lab=vss}
T {M16: minimum, keeper only} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l65 lab=master_feedback}
C {lab_pin.sym} 1580 400 0 0 {name=l66 lab=clock_inner}
C {lab_pin.sym} 1620 430 0 0 {name=l67 lab=master}
C {lab_pin.sym} 1620 400 0 0 {name=l68 lab=vss}
T {M17: minimum, closes the keeper while clock is high} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 430 0 0 {name=l69 lab=master_feedback}
C {lab_pin.sym} 1980 400 0 0 {name=l70 lab=clock_b}
C {lab_pin.sym} 2020 370 0 0 {name=l71 lab=master}
C {lab_pin.sym} 2020 400 0 0 {name=l72 lab=dvdd}
T {M18: minimum, PMOS half of the keeper gate} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M19 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=master_out_b}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=clock_inner}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=slave_b}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vss}
T {M19: 0.8u, slave gate into the driver input} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M20 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l77 lab=master_out_b}
C {lab_pin.sym} 380 600 0 0 {name=l78 lab=clock_b}
C {lab_pin.sym} 420 570 0 0 {name=l79 lab=slave_b}
C {lab_pin.sym} 420 600 0 0 {name=l80 lab=dvdd}
T {M20: 1.2u, PMOS half, matches M19 current} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M21 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l81 lab=master_out}
C {lab_pin.sym} 780 600 0 0 {name=l82 lab=clock_inner}
C {lab_pin.sym} 820 630 0 0 {name=l83 lab=slave}
C {lab_pin.sym} 820 600 0 0 {name=l84 lab=vss}
T {M21: 0.8u, twin of M19} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M22 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l85 lab=master_out}
C {lab_pin.sym} 1180 600 0 0 {name=l86 lab=clock_b}
C {lab_pin.sym} 1220 570 0 0 {name=l87 lab=slave}
C {lab_pin.sym} 1220 600 0 0 {name=l88 lab=dvdd}
T {M22: 1.2u, twin of M20} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M23 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l89 lab=slave}
C {lab_pin.sym} 1580 600 0 0 {name=l90 lab=slave_b}
C {lab_pin.sym} 1620 570 0 0 {name=l91 lab=dvdd}
C {lab_pin.sym} 1620 600 0 0 {name=l92 lab=dvdd}
T {M23: 0.15u/0.3u, weak so the slave gates overwrite it} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M24 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l93 lab=slave}
C {lab_pin.sym} 1980 600 0 0 {name=l94 lab=slave_b}
C {lab_pin.sym} 2020 630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l96 lab=vss}
T {M24: 0.15u/0.3u, weak keeper} 2040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M25 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l97 lab=slave_b}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=slave}
C {lab_pin.sym} 20 770 0 0 {name=l99 lab=dvdd}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=dvdd}
T {M25: 0.15u/0.3u, twin of M23} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M26 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l101 lab=slave_b}
C {lab_pin.sym} 380 800 0 0 {name=l102 lab=slave}
C {lab_pin.sym} 420 830 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l104 lab=vss}
T {M26: 0.15u/0.3u, twin of M24} 440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=M27 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l105 lab=gate_n}
C {lab_pin.sym} 780 800 0 0 {name=l106 lab=slave_b}
C {lab_pin.sym} 820 770 0 0 {name=l107 lab=dvdd}
C {lab_pin.sym} 820 800 0 0 {name=l108 lab=dvdd}
T {M27: 4u, fast rise into the switch gate (about 40 fF with wiring)} 840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M28 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l109 lab=gate_n}
C {lab_pin.sym} 1180 800 0 0 {name=l110 lab=slave_b}
C {lab_pin.sym} 1220 830 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l112 lab=vss}
T {M28: 1.5u, slower fall puts the crossing near 0.8 V} 1240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=M29 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 830 0 0 {name=l113 lab=gate_p}
C {lab_pin.sym} 1580 800 0 0 {name=l114 lab=slave}
C {lab_pin.sym} 1620 770 0 0 {name=l115 lab=dvdd}
C {lab_pin.sym} 1620 800 0 0 {name=l116 lab=dvdd}
T {M29: 4u, twin of M27} 1640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=M30 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l117 lab=gate_p}
C {lab_pin.sym} 1980 800 0 0 {name=l118 lab=slave}
C {lab_pin.sym} 2020 830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l120 lab=vss}
T {M30: 1.5u, twin of M28} 2040 740 0 0 0.2 0.2 {}
