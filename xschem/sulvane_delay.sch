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
T {M2: 2u/0.13u, switch well out of the way of the M1 current} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=starved}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=clock_in}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=pull_down}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {M3: 1u/0.13u, switch well out of the way of the M4 current} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=pull_down}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=vstarve_n}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {M4: 4u/1u, four times the 1u/1u reference so it sinks 125.5 uA, wide for matching} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=load0}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=starved}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=load0}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {M5: 1 gate fingers of 0.3u/0.2u, one 2.2 ps unit each; channel to load0 held low to switch it in} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M6 l=0.2u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=load1}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=starved}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=load1}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {M6: 2 gate fingers of 0.3u/0.2u, one 2.2 ps unit each; channel to load1 held low to switch it in} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M7 l=0.2u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=load2}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=starved}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=load2}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
T {M7: 4 gate fingers of 0.3u/0.2u, one 2.2 ps unit each; channel to load2 held low to switch it in} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M8 l=0.2u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=load3}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=starved}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=load3}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=vss}
T {M8: 8 gate fingers of 0.3u/0.2u, one 2.2 ps unit each; channel to load3 held low to switch it in} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l33 lab=load0}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=trim0}
C {lab_pin.sym} 820 170 0 0 {name=l35 lab=dvdd}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=dvdd}
T {M9: 1 fingers of 0.3u, scaled with the load so every unit sees the same hold resistance} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l37 lab=load0}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=trim0}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=vss}
T {M10: 1 fingers of 0.3u, holds load0 low against the unit's displacement current} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M11 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l41 lab=load1}
C {lab_pin.sym} 1580 200 0 0 {name=l42 lab=trim1}
C {lab_pin.sym} 1620 170 0 0 {name=l43 lab=dvdd}
C {lab_pin.sym} 1620 200 0 0 {name=l44 lab=dvdd}
T {M11: 2 fingers of 0.3u, scaled with the load so every unit sees the same hold resistance} 1640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M12 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l45 lab=load1}
C {lab_pin.sym} 1980 200 0 0 {name=l46 lab=trim1}
C {lab_pin.sym} 2020 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l48 lab=vss}
T {M12: 2 fingers of 0.3u, holds load1 low against the unit's displacement current} 2040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M13 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l49 lab=load2}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=trim2}
C {lab_pin.sym} 20 370 0 0 {name=l51 lab=dvdd}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=dvdd}
T {M13: 4 fingers of 0.3u, scaled with the load so every unit sees the same hold resistance} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M14 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l53 lab=load2}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=trim2}
C {lab_pin.sym} 420 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l56 lab=vss}
T {M14: 4 fingers of 0.3u, holds load2 low against the unit's displacement current} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M15 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l57 lab=load3}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=trim3}
C {lab_pin.sym} 820 370 0 0 {name=l59 lab=dvdd}
C {lab_pin.sym} 820 400 0 0 {name=l60 lab=dvdd}
T {M15: 8 fingers of 0.3u, scaled with the load so every unit sees the same hold resistance} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M16 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l61 lab=load3}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=trim3}
C {lab_pin.sym} 1220 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l64 lab=vss}
T {M16: 8 fingers of 0.3u, holds load3 low against the unit's displacement current} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=M17 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 430 0 0 {name=l65 lab=restored}
C {lab_pin.sym} 1580 400 0 0 {name=l66 lab=starved}
C {lab_pin.sym} 1620 370 0 0 {name=l67 lab=dvdd}
C {lab_pin.sym} 1620 400 0 0 {name=l68 lab=dvdd}
T {M17: 0.8u, small so it adds little fixed load to the starved node} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=M18 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l69 lab=restored}
C {lab_pin.sym} 1980 400 0 0 {name=l70 lab=starved}
C {lab_pin.sym} 2020 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l72 lab=vss}
T {M18: 0.4u, trip point near dvdd/2} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M19 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l73 lab=drive}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=restored}
C {lab_pin.sym} 20 570 0 0 {name=l75 lab=dvdd}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=dvdd}
T {M19: 2.4u, taper of about 3 toward the output stage} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M20 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l77 lab=drive}
C {lab_pin.sym} 380 600 0 0 {name=l78 lab=restored}
C {lab_pin.sym} 420 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l80 lab=vss}
T {M20: 1.2u, half of M19} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M21 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l81 lab=clock_out}
C {lab_pin.sym} 780 600 0 0 {name=l82 lab=drive}
C {lab_pin.sym} 820 570 0 0 {name=l83 lab=dvdd}
C {lab_pin.sym} 820 600 0 0 {name=l84 lab=dvdd}
T {M21: 8u, rising edge into up to four cells and their wiring} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M22 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l85 lab=clock_out}
C {lab_pin.sym} 1180 600 0 0 {name=l86 lab=drive}
C {lab_pin.sym} 1220 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l88 lab=vss}
T {M22: 4u, half of M21} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l89 lab=starved}
C {lab_pin.sym} 1600 630 0 0 {name=l90 lab=vss}
T {C1: 1 fF, wire over the load fingers} 1640 540 0 0 0.2 0.2 {}
