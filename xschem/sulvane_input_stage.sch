v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sulvane detector input stage} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=drive_p}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=drive_n}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=gate_p}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=gate_n}
C {opin.sym} -400 -520 0 0 {name=p5 lab=out_p}
C {opin.sym} -400 -500 0 0 {name=p6 lab=out_n}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=bias}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=tail_bias}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=avdd}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=drive_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gate_p}
T {C1: 1 pF, about five times the pair gate} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l3 lab=drive_n}
C {lab_pin.sym} 500 30 0 0 {name=l4 lab=gate_n}
T {C2: 1 pF, about five times the pair gate} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=R1 w=1u l=3.42u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l5 lab=gate_p}
C {lab_pin.sym} 1000 30 0 0 {name=l6 lab=bias}
T {R1: 4.7 k, 5 ns coupling settles in the reset after a group change} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 0 0 0 {name=R2 w=1u l=3.42u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l7 lab=gate_n}
C {lab_pin.sym} 1500 30 0 0 {name=l8 lab=bias}
T {R2: 4.7 k, 5 ns coupling settles in the reset after a group change} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M1 w=40u l=0.39u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l9 lab=out_n}
C {lab_pin.sym} 1980 0 0 0 {name=l10 lab=gate_p}
C {lab_pin.sym} 2020 30 0 0 {name=l11 lab=source}
C {lab_pin.sym} 2020 0 0 0 {name=l12 lab=vss}
T {M1: 15.6 um2 for 1.4 mV offset sigma, short W keeps its drain small} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=M2 w=40u l=0.39u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l13 lab=out_p}
C {lab_pin.sym} 2480 0 0 0 {name=l14 lab=gate_n}
C {lab_pin.sym} 2520 30 0 0 {name=l15 lab=source}
C {lab_pin.sym} 2520 0 0 0 {name=l16 lab=vss}
T {M2: 15.6 um2 for 1.4 mV offset sigma, short W keeps its drain small} 2440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=M3 w=40u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l17 lab=source}
C {lab_pin.sym} 2980 0 0 0 {name=l18 lab=tail_bias}
C {lab_pin.sym} 3020 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=l20 lab=vss}
T {M3: 40 units, 1.25 mA} 2940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 0 0 0 {name=R3 w=2u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 -30 0 0 {name=l21 lab=avdd}
C {lab_pin.sym} 3500 30 0 0 {name=l22 lab=out_p}
T {R3: linear load, gain near 3.7 at 2 GHz} 3440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R4 w=2u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l23 lab=avdd}
C {lab_pin.sym} 0 330 0 0 {name=l24 lab=out_n}
T {R4: linear load, gain near 3.7 at 2 GHz} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 300 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l25 lab=out_p}
C {lab_pin.sym} 500 330 0 0 {name=l26 lab=vss}
T {C3: to the next coupling, 20 um} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l27 lab=out_n}
C {lab_pin.sym} 1000 330 0 0 {name=l28 lab=vss}
T {C4: to the next coupling, 20 um} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 300 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l29 lab=gate_p}
C {lab_pin.sym} 1500 330 0 0 {name=l30 lab=vss}
T {C5: coupling to the pair, 10 um} 1440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l31 lab=gate_n}
C {lab_pin.sym} 2000 330 0 0 {name=l32 lab=vss}
T {C6: coupling to the pair, 10 um} 1940 350 0 0 0.2 0.2 {}
