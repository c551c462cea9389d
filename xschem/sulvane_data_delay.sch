v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=data}
C {opin.sym} -400 -580 0 0 {name=p2 lab=delayed}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=dvdd}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=vss}
T {Sulvane cell data delay} -400 -700 0 0 0.3 0.3 {}
T {Non-inverting, 0.18 ns at typical with equal rise and fall; the two long-channel stages set it} -400 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=input_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=data}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=dvdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=dvdd}
T {M1: 0.8u/0.13u, light load on the front end's wire, about 2 fF with M2} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=data}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=input_b}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {M2: 0.5u/0.13u, pairs with M1} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M3 l=0.25u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l9 lab=slow}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=input_b}
C {lab_pin.sym} 20 170 0 0 {name=l11 lab=dvdd}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=dvdd}
T {M3: 1.5u/0.25u, long channel sets most of the delay, 0.38 um2 for matching} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M4 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=input_b}
C {lab_pin.sym} 420 170 0 0 {name=l15 lab=slow}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=vss}
T {M4: 0.6u/0.25u, long channel, sized with M3 for equal rise and fall} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M5 l=0.25u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l17 lab=slow_b}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=slow}
C {lab_pin.sym} 20 370 0 0 {name=l19 lab=dvdd}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=dvdd}
T {M5: 1.5u/0.25u, as M3} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M6 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=slow}
C {lab_pin.sym} 420 370 0 0 {name=l23 lab=slow_b}
C {lab_pin.sym} 420 400 0 0 {name=l24 lab=vss}
T {M6: 0.6u/0.25u, as M4} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l25 lab=delayed}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=slow_b}
C {lab_pin.sym} 20 570 0 0 {name=l27 lab=dvdd}
C {lab_pin.sym} 20 600 0 0 {name=l28 lab=dvdd}
T {M7: 1u/0.13u, restores a sharp edge into the latch's input gate} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l30 lab=slow_b}
C {lab_pin.sym} 420 570 0 0 {name=l31 lab=delayed}
C {lab_pin.sym} 420 600 0 0 {name=l32 lab=vss}
T {M8: 0.5u/0.13u, sized with M7 for equal rise and fall} 440 540 0 0 0.2 0.2 {}
