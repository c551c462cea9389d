v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sulvane detector bias and power-down} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=pd_en}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=pd_reset}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=pd_swap}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=vdetector}
C {opin.sym} -400 -520 0 0 {name=p5 lab=enable}
C {opin.sym} -400 -500 0 0 {name=p6 lab=enable_b}
C {opin.sym} -400 -480 0 0 {name=p7 lab=reset_b}
C {opin.sym} -400 -460 0 0 {name=p8 lab=swap}
C {opin.sym} -400 -440 0 0 {name=p9 lab=swap_b}
C {opin.sym} -400 -420 0 0 {name=p10 lab=tail_bias}
C {opin.sym} -400 -400 0 0 {name=p11 lab=pump_bias}
C {opin.sym} -400 -380 0 0 {name=p12 lab=input_bias}
C {iopin.sym} -400 -360 0 0 {name=p13 lab=avdd}
C {iopin.sym} -400 -340 0 0 {name=p14 lab=dvdd}
C {iopin.sym} -400 -320 0 0 {name=p15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=enable_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd_en}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=dvdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=dvdd}
T {M1: minimum logic inverter} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=enable_b}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=pd_en}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
T {M2: minimum logic inverter} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l9 lab=enable}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=enable_b}
C {lab_pin.sym} 1020 -30 0 0 {name=l11 lab=dvdd}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=dvdd}
T {M3: minimum logic inverter} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=enable}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=enable_b}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vss}
T {M4: minimum logic inverter} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M5 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l17 lab=reset_b}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=pd_reset}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 lab=dvdd}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=dvdd}
T {M5: drives three reset switches on 2.5 pF} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=M6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l21 lab=reset_b}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=pd_reset}
C {lab_pin.sym} 2520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=vss}
T {M6: drives three reset switches on 2.5 pF} 2440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=M7 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l25 lab=swap_b}
C {lab_pin.sym} 2980 0 0 0 {name=l26 lab=pd_swap}
C {lab_pin.sym} 3020 -30 0 0 {name=l27 lab=dvdd}
C {lab_pin.sym} 3020 0 0 0 {name=l28 lab=dvdd}
T {M7: drives both exchanges} 2940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=M8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l29 lab=swap_b}
C {lab_pin.sym} 3480 0 0 0 {name=l30 lab=pd_swap}
C {lab_pin.sym} 3520 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 3520 0 0 0 {name=l32 lab=vss}
T {M8: drives both exchanges} 3440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M9 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=swap}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=swap_b}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=dvdd}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=dvdd}
T {M9: drives both exchanges} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M10 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l37 lab=swap}
C {lab_pin.sym} 480 300 0 0 {name=l38 lab=swap_b}
C {lab_pin.sym} 520 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l40 lab=vss}
T {M10: drives both exchanges} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M11 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l41 lab=bias_mirror}
C {lab_pin.sym} 980 300 0 0 {name=l42 lab=vdetector}
C {lab_pin.sym} 1020 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l44 lab=vss}
T {M11: one unit on vdetector, 31 uA} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=M12 w=6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l45 lab=bias_mirror}
C {lab_pin.sym} 1480 300 0 0 {name=l46 lab=bias_mirror}
C {lab_pin.sym} 1520 270 0 0 {name=l47 lab=avdd}
C {lab_pin.sym} 1520 300 0 0 {name=l48 lab=avdd}
T {M12: mirror input, leaves 0.6 V on the unit below} 1440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M13 w=96u l=0.5u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l49 lab=tail_bias}
C {lab_pin.sym} 1980 300 0 0 {name=l50 lab=bias_mirror}
C {lab_pin.sym} 2020 270 0 0 {name=l51 lab=avdd}
C {lab_pin.sym} 2020 300 0 0 {name=l52 lab=avdd}
T {M13: 16 times the input, 500 uA, charges the tail gates in a few ns} 1940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 300 0 0 {name=M14 w=16u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 270 0 0 {name=l53 lab=tail_bias}
C {lab_pin.sym} 2480 300 0 0 {name=l54 lab=tail_bias}
C {lab_pin.sym} 2520 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2520 300 0 0 {name=l56 lab=vss}
T {M14: 16 units, stiff gate node for the tails} 2440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 300 0 0 {name=M15 w=6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 330 0 0 {name=l57 lab=pump_bias}
C {lab_pin.sym} 2980 300 0 0 {name=l58 lab=bias_mirror}
C {lab_pin.sym} 3020 270 0 0 {name=l59 lab=avdd}
C {lab_pin.sym} 3020 300 0 0 {name=l60 lab=avdd}
T {M15: same as the input, 31 uA} 2940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 300 0 0 {name=M16 w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 270 0 0 {name=l61 lab=pump_bias}
C {lab_pin.sym} 3480 300 0 0 {name=l62 lab=pump_bias}
C {lab_pin.sym} 3520 330 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 3520 300 0 0 {name=l64 lab=vss}
T {M16: one unit at four times the length, shared by the pump sinks and the readout} 3440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M17 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=tail_bias}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=enable_b}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
T {M17: holds the node low while powered down} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=M18 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l69 lab=pump_bias}
C {lab_pin.sym} 480 600 0 0 {name=l70 lab=enable_b}
C {lab_pin.sym} 520 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 520 600 0 0 {name=l72 lab=vss}
T {M18: holds the node low while powered down} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l73 lab=tail_bias}
C {lab_pin.sym} 1000 630 0 0 {name=l74 lab=vss}
T {C1: 0.6 pF, quiets the kick of the switching tails} 940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 600 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l75 lab=tail_bias}
C {lab_pin.sym} 1500 630 0 0 {name=l76 lab=vss}
T {C2: runs to fourteen tails, 200 um} 1440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 600 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l77 lab=pump_bias}
C {lab_pin.sym} 2000 630 0 0 {name=l78 lab=vss}
T {C3: pump and readout, 40 um} 1940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 600 0 0 {name=C8 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 570 0 0 {name=l79 lab=pump_bias}
C {lab_pin.sym} 2500 630 0 0 {name=l80 lab=vss}
T {C8: 0.6 pF, holds the sinks against their drains' kick} 2440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 600 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3000 570 0 0 {name=l81 lab=swap}
C {lab_pin.sym} 3000 630 0 0 {name=l82 lab=vss}
T {C4: both exchanges, 80 um} 2940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 600 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3500 570 0 0 {name=l83 lab=swap_b}
C {lab_pin.sym} 3500 630 0 0 {name=l84 lab=vss}
T {C5: both exchanges, 80 um} 3440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M19 w=16u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l85 lab=bias_top}
C {lab_pin.sym} -20 900 0 0 {name=l86 lab=enable_b}
C {lab_pin.sym} 20 870 0 0 {name=l87 lab=avdd}
C {lab_pin.sym} 20 900 0 0 {name=l88 lab=avdd}
T {M19: top switch, opens the 5 k divider while powered down} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 900 0 0 {name=R1 w=2u l=2.64u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 870 0 0 {name=l89 lab=bias_top}
C {lab_pin.sym} 500 930 0 0 {name=l90 lab=input_bias}
T {R1: 2 k, with the lower arm sets 0.62 avdd, stiff enough for every coupling to settle in 30 ns} 440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 900 0 0 {name=R2 w=2u l=4.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 870 0 0 {name=l91 lab=input_bias}
C {lab_pin.sym} 1000 930 0 0 {name=l92 lab=bias_foot}
T {R2: 3.3 k lower arm} 940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=M20 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l93 lab=bias_foot}
C {lab_pin.sym} 1480 900 0 0 {name=l94 lab=enable}
C {lab_pin.sym} 1520 930 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1520 900 0 0 {name=l96 lab=vss}
T {M20: foot switch, well below the 5 k divider} 1440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 900 0 0 {name=R3 w=1u l=26.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 0 {name=l97 lab=avdd}
C {lab_pin.sym} 2000 930 0 0 {name=l98 lab=input_bias}
T {R3: 36 k, holds the bias near its level while powered down} 1940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2500 900 0 0 {name=R4 w=1u l=41.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 870 0 0 {name=l99 lab=input_bias}
C {lab_pin.sym} 2500 930 0 0 {name=l100 lab=vss}
T {R4: 57 k, holds the bias near its level while powered down} 2440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 900 0 0 {name=C6 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 870 0 0 {name=l101 lab=input_bias}
C {lab_pin.sym} 3000 930 0 0 {name=l102 lab=vss}
T {C6: 0.5 pF, keeps the common-mode kicks of every coupling off the shared bias} 2940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 900 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3500 870 0 0 {name=l103 lab=input_bias}
C {lab_pin.sym} 3500 930 0 0 {name=l104 lab=vss}
T {C7: sixteen bias resistors, 160 um} 3440 950 0 0 0.2 0.2 {}
