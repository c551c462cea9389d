v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=iref}
C {opin.sym} -400 -380 0 0 {name=p2 lab=vsource}
C {opin.sym} -400 -360 0 0 {name=p3 lab=vcascode}
C {opin.sym} -400 -340 0 0 {name=p4 lab=vstarve_n}
C {opin.sym} -400 -320 0 0 {name=p5 lab=vstarve_p}
C {opin.sym} -400 -300 0 0 {name=p6 lab=vdetector}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=pd_en}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=avdd}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=dvdd}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=10u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vcascode}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=reference}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {M1: unit cascode, one of four for the 4-unit reference} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 w=10u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vcascode}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=reference}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {M2: unit cascode, one of four for the 4-unit reference} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 w=10u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vcascode}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=reference}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {M3: unit cascode, one of four for the 4-unit reference} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 w=10u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=vcascode}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=reference}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {M4: unit cascode, one of four for the 4-unit reference} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 w=6u l=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=reference}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {M5: unit source, one of four carrying iref} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M6 w=6u l=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=reference}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {M6: unit source, one of four carrying iref} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M7 w=6u l=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=reference}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
T {M7: unit source, one of four carrying iref} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M8 w=6u l=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=reference}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vss}
T {M8: unit source, one of four carrying iref} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R1 model=rppd w=0.5u l=1u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l33 lab=iref}
C {lab_pin.sym} 800 330 0 0 {name=l34 lab=vsource}
T {R1: about 0.6 kohm, so vsource recovers from a kick in about 12 ns} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l35 lab=vsource}
C {lab_pin.sym} 1200 330 0 0 {name=l36 lab=vss}
T {C1: 2 pF, holds vsource against gate kick} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=C2 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l37 lab=vcascode}
C {lab_pin.sym} 1600 330 0 0 {name=l38 lab=vss}
T {C2: 2 pF, holds vcascode against drain kick} 1540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M9 w=6u l=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l39 lab=startup_mirror}
C {lab_pin.sym} 1980 300 0 0 {name=l40 lab=vsource}
C {lab_pin.sym} 2020 330 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l42 lab=vss}
T {M9: unit source, uncascoded so vcascode needs no start-up} 1940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M10 w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l43 lab=avdd}
C {lab_pin.sym} -20 600 0 0 {name=l44 lab=startup_mirror}
C {lab_pin.sym} 20 630 0 0 {name=l45 lab=startup_mirror}
C {lab_pin.sym} 20 600 0 0 {name=l46 lab=avdd}
T {M10: 8u/1u, wide for a low Vsg} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M11 w=32u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l47 lab=avdd}
C {lab_pin.sym} 380 600 0 0 {name=l48 lab=startup_mirror}
C {lab_pin.sym} 420 630 0 0 {name=l49 lab=vcascode}
C {lab_pin.sym} 420 600 0 0 {name=l50 lab=avdd}
T {M11: four copies of M10, four units into M12/M13 so vcascode is stiff} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M12 w=40u l=0.3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l51 lab=vcascode}
C {lab_pin.sym} 780 600 0 0 {name=l52 lab=vcascode}
C {lab_pin.sym} 820 630 0 0 {name=l53 lab=cascode_tail}
C {lab_pin.sym} 820 600 0 0 {name=l54 lab=vss}
T {M12: four cascodes, so its Vgs tracks the units at four units of current} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M13 w=7.2u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l55 lab=cascode_tail}
C {lab_pin.sym} 1180 600 0 0 {name=l56 lab=vcascode}
C {lab_pin.sym} 1220 630 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l58 lab=vss}
T {M13: four 1.8u/2u fingers in triode, drops about 0.25 V at ss, the source Vds} 1140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M14 w=6u l=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l59 lab=unit_tail}
C {lab_pin.sym} 1580 600 0 0 {name=l60 lab=vsource}
C {lab_pin.sym} 1620 630 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l62 lab=vss}
T {M14: unit source, the copy for every other bias} 1540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M15 w=10u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l63 lab=mirror}
C {lab_pin.sym} 1980 600 0 0 {name=l64 lab=vcascode}
C {lab_pin.sym} 2020 630 0 0 {name=l65 lab=unit_tail}
C {lab_pin.sym} 2020 600 0 0 {name=l66 lab=vss}
T {M15: unit cascode} 1940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M16 w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l67 lab=avdd}
C {lab_pin.sym} -20 900 0 0 {name=l68 lab=mirror}
C {lab_pin.sym} 20 930 0 0 {name=l69 lab=mirror}
C {lab_pin.sym} 20 900 0 0 {name=l70 lab=avdd}
T {M16: 8u/1u, wide for a low Vsg} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M17 w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l71 lab=avdd}
C {lab_pin.sym} 380 900 0 0 {name=l72 lab=mirror}
C {lab_pin.sym} 420 930 0 0 {name=l73 lab=sink_gate}
C {lab_pin.sym} 420 900 0 0 {name=l74 lab=avdd}
T {M17: copy of M16} 340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M18 w=30u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l75 lab=sink_gate}
C {lab_pin.sym} 780 900 0 0 {name=l76 lab=sink_gate}
C {lab_pin.sym} 820 930 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l78 lab=vss}
T {M18: 30u/3u, low Vdsat and long for M19} 740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M19 w=30u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l79 lab=vstarve_p}
C {lab_pin.sym} 1180 900 0 0 {name=l80 lab=sink_gate}
C {lab_pin.sym} 1220 930 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l82 lab=vss}
T {M19: copy of M18, works from 0.2 V} 1140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=M20 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l83 lab=dvdd}
C {lab_pin.sym} 1580 900 0 0 {name=l84 lab=vstarve_p}
C {lab_pin.sym} 1620 930 0 0 {name=l85 lab=vstarve_p}
C {lab_pin.sym} 1620 900 0 0 {name=l86 lab=dvdd}
T {M20: 2u/1u, the size users mirror from vstarve_p} 1540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=M21 w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l87 lab=avdd}
C {lab_pin.sym} 1980 900 0 0 {name=l88 lab=mirror}
C {lab_pin.sym} 2020 930 0 0 {name=l89 lab=vstarve_n}
C {lab_pin.sym} 2020 900 0 0 {name=l90 lab=avdd}
T {M21: copy of M16} 1940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M22 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l91 lab=vstarve_n}
C {lab_pin.sym} -20 1200 0 0 {name=l92 lab=vstarve_n}
C {lab_pin.sym} 20 1230 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l94 lab=vss}
T {M22: 1u/1u, the size users mirror from vstarve_n} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M23 w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l95 lab=avdd}
C {lab_pin.sym} 380 1200 0 0 {name=l96 lab=mirror}
C {lab_pin.sym} 420 1230 0 0 {name=l97 lab=detector_feed}
C {lab_pin.sym} 420 1200 0 0 {name=l98 lab=avdd}
T {M23: copy of M16} 340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M24 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l99 lab=detector_feed}
C {lab_pin.sym} 780 1200 0 0 {name=l100 lab=pd_en_b}
C {lab_pin.sym} 820 1230 0 0 {name=l101 lab=vdetector}
C {lab_pin.sym} 820 1200 0 0 {name=l102 lab=avdd}
T {M24: wide switch, few mV drop} 740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M25 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l103 lab=vdetector}
C {lab_pin.sym} 1180 1200 0 0 {name=l104 lab=vdetector}
C {lab_pin.sym} 1220 1230 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l106 lab=vss}
T {M25: 1u/1u, the size users mirror from vdetector} 1140 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M26 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l107 lab=vdetector}
C {lab_pin.sym} 1580 1200 0 0 {name=l108 lab=pd_en_b}
C {lab_pin.sym} 1620 1230 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l110 lab=vss}
T {M26: pulls vdetector to vss when powered down} 1540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=M27 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l111 lab=dvdd}
C {lab_pin.sym} 1980 1200 0 0 {name=l112 lab=pd_en}
C {lab_pin.sym} 2020 1230 0 0 {name=l113 lab=pd_en_b}
C {lab_pin.sym} 2020 1200 0 0 {name=l114 lab=dvdd}
T {M27: pd_en inverter, minimum length} 1940 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M28 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l115 lab=pd_en_b}
C {lab_pin.sym} -20 1500 0 0 {name=l116 lab=pd_en}
C {lab_pin.sym} 20 1530 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l118 lab=vss}
T {M28: pd_en inverter, minimum length} -60 1550 0 0 0.2 0.2 {}
