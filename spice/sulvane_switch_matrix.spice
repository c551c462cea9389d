* Sulvane switch matrix

* The drawn array's schematic (sulvane_array.spice) takes the pairs alone, since no layout matches an ideal
* capacitor, and its extraction gives the wiring. The nominal view takes the matrix: the pairs and the wire estimates.

.subckt sulvane_switch_pairs outp outn replica_p replica_n
+ t1_p t1_n t2_p t2_n t3_p t3_n t4_p t4_n t5_p t5_n t6_p t6_n t7_p t7_n t8_p t8_n t9_p t9_n t10_p
+ t10_n t11_p t11_n t12_p t12_n t13_p t13_n t14_p t14_n t15_p t15_n b0_p b0_n b1_p b1_n b2_p b2_n
+ b3_p b3_n m0_p m0_n
+ t1_common t2_common t3_common t4_common t5_common t6_common t7_common t8_common t9_common t10_common
+ t11_common t12_common t13_common t14_common t15_common b0_common b1_common b2_common b3_common m0_common
+ vsource vcascode vss

* switch pairs
* Each binary cell has its own pair, sized for its current, with tied-off dummy gates that give its driver a
* thermometer cell's load. A 16-LSB pair at one to eight unit currents slews its common node slowly and made the
* binary group switch about 30 ps late.
Xt1_switch outp outn t1_p t1_n t1_common vss sulvane_switch
Xt2_switch outp outn t2_p t2_n t2_common vss sulvane_switch
Xt3_switch outp outn t3_p t3_n t3_common vss sulvane_switch
Xt4_switch outp outn t4_p t4_n t4_common vss sulvane_switch
Xt5_switch outp outn t5_p t5_n t5_common vss sulvane_switch
Xt6_switch outp outn t6_p t6_n t6_common vss sulvane_switch
Xt7_switch outp outn t7_p t7_n t7_common vss sulvane_switch
Xt8_switch outp outn t8_p t8_n t8_common vss sulvane_switch
Xt9_switch outp outn t9_p t9_n t9_common vss sulvane_switch
Xt10_switch outp outn t10_p t10_n t10_common vss sulvane_switch
Xt11_switch outp outn t11_p t11_n t11_common vss sulvane_switch
Xt12_switch outp outn t12_p t12_n t12_common vss sulvane_switch
Xt13_switch outp outn t13_p t13_n t13_common vss sulvane_switch
Xt14_switch outp outn t14_p t14_n t14_common vss sulvane_switch
Xt15_switch outp outn t15_p t15_n t15_common vss sulvane_switch
Xb0_switch outp outn b0_p b0_n b0_common vss sulvane_switch_b0
Xb1_switch outp outn b1_p b1_n b1_common vss sulvane_switch_b1
Xb2_switch outp outn b2_p b2_n b2_common vss sulvane_switch_b2
Xb3_switch outp outn b3_p b3_n b3_common vss sulvane_switch_b3
Xm0_switch replica_p replica_n m0_p m0_n m0_common vss sulvane_switch
.ends sulvane_switch_pairs

.subckt sulvane_switch_matrix outp outn replica_p replica_n
+ t1_p t1_n t2_p t2_n t3_p t3_n t4_p t4_n t5_p t5_n t6_p t6_n t7_p t7_n t8_p t8_n t9_p t9_n t10_p
+ t10_n t11_p t11_n t12_p t12_n t13_p t13_n t14_p t14_n t15_p t15_n b0_p b0_n b1_p b1_n b2_p b2_n
+ b3_p b3_n m0_p m0_n
+ t1_common t2_common t3_common t4_common t5_common t6_common t7_common t8_common t9_common t10_common
+ t11_common t12_common t13_common t14_common t15_common b0_common b1_common b2_common b3_common m0_common
+ vsource vcascode vss

Xpairs outp outn replica_p replica_n
+ t1_p t1_n t2_p t2_n t3_p t3_n t4_p t4_n t5_p t5_n t6_p t6_n t7_p t7_n t8_p t8_n t9_p t9_n t10_p
+ t10_n t11_p t11_n t12_p t12_n t13_p t13_n t14_p t14_n t15_p t15_n b0_p b0_n b1_p b1_n b2_p b2_n
+ b3_p b3_n m0_p m0_n
+ t1_common t2_common t3_common t4_common t5_common t6_common t7_common t8_common t9_common t10_common
+ t11_common t12_common t13_common t14_common t15_common b0_common b1_common b2_common b3_common m0_common
+ vsource vcascode vss sulvane_switch_pairs

* common node wiring, about 1 fF per 5 um
Xt1_common_wire t1_common vss cparasitic C=20f
Xt2_common_wire t2_common vss cparasitic C=20f
Xt3_common_wire t3_common vss cparasitic C=20f
Xt4_common_wire t4_common vss cparasitic C=20f
Xt5_common_wire t5_common vss cparasitic C=20f
Xt6_common_wire t6_common vss cparasitic C=20f
Xt7_common_wire t7_common vss cparasitic C=20f
Xt8_common_wire t8_common vss cparasitic C=20f
Xt9_common_wire t9_common vss cparasitic C=20f
Xt10_common_wire t10_common vss cparasitic C=20f
Xt11_common_wire t11_common vss cparasitic C=20f
Xt12_common_wire t12_common vss cparasitic C=20f
Xt13_common_wire t13_common vss cparasitic C=20f
Xt14_common_wire t14_common vss cparasitic C=20f
Xt15_common_wire t15_common vss cparasitic C=20f
Xb0_common_wire b0_common vss cparasitic C=3f
Xb1_common_wire b1_common vss cparasitic C=4f
Xb2_common_wire b2_common vss cparasitic C=6f
Xb3_common_wire b3_common vss cparasitic C=10f
Xm0_common_wire m0_common vss cparasitic C=20f

* output tree, 0.8 mm of top metal each side at 0.18 fF/um
Xoutp_tree outp vss cparasitic C=150f
Xoutn_tree outn vss cparasitic C=150f

* replica run from MSB0, 0.15 mm
Xreplica_p_wire replica_p vss cparasitic C=30f
Xreplica_n_wire replica_n vss cparasitic C=30f

* bias grid across the array, 2 mm each
Xvsource_grid vsource vss cparasitic C=300f
Xvcascode_grid vcascode vss cparasitic C=300f
.ends sulvane_switch_matrix
