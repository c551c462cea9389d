* Sulvane current-source array

.include sulvane_switch_matrix.spice

.subckt sulvane_array outp outn replica_p replica_n
+ t1_p t1_n t2_p t2_n t3_p t3_n t4_p t4_n t5_p t5_n t6_p t6_n t7_p t7_n t8_p t8_n t9_p t9_n t10_p
+ t10_n t11_p t11_n t12_p t12_n t13_p t13_n t14_p t14_n t15_p t15_n b0_p b0_n b1_p b1_n b2_p b2_n
+ b3_p b3_n m0_p m0_n
+ vsource vcascode vss

* Switch pairs
xmatrix outp outn replica_p replica_n
+ t1_p t1_n t2_p t2_n t3_p t3_n t4_p t4_n t5_p t5_n t6_p t6_n t7_p t7_n t8_p t8_n t9_p t9_n t10_p
+ t10_n t11_p t11_n t12_p t12_n t13_p t13_n t14_p t14_n t15_p t15_n b0_p b0_n b1_p b1_n b2_p b2_n
+ b3_p b3_n m0_p m0_n
+ t1_common t2_common t3_common t4_common t5_common t6_common t7_common t8_common t9_common t10_common
+ t11_common t12_common t13_common t14_common t15_common b0_common b1_common b2_common b3_common m0_common
+ vsource vcascode vss sulvane_switch_pairs

* t1 units
Xt1_unit0 t1_common vsource vcascode vss sulvane_unit
Xt1_unit1 t1_common vsource vcascode vss sulvane_unit
Xt1_unit2 t1_common vsource vcascode vss sulvane_unit
Xt1_unit3 t1_common vsource vcascode vss sulvane_unit
Xt1_unit4 t1_common vsource vcascode vss sulvane_unit
Xt1_unit5 t1_common vsource vcascode vss sulvane_unit
Xt1_unit6 t1_common vsource vcascode vss sulvane_unit
Xt1_unit7 t1_common vsource vcascode vss sulvane_unit
Xt1_unit8 t1_common vsource vcascode vss sulvane_unit
Xt1_unit9 t1_common vsource vcascode vss sulvane_unit
Xt1_unit10 t1_common vsource vcascode vss sulvane_unit
Xt1_unit11 t1_common vsource vcascode vss sulvane_unit
Xt1_unit12 t1_common vsource vcascode vss sulvane_unit
Xt1_unit13 t1_common vsource vcascode vss sulvane_unit
Xt1_unit14 t1_common vsource vcascode vss sulvane_unit
Xt1_unit15 t1_common vsource vcascode vss sulvane_unit

* t2 units
Xt2_unit0 t2_common vsource vcascode vss sulvane_unit
Xt2_unit1 t2_common vsource vcascode vss sulvane_unit
Xt2_unit2 t2_common vsource vcascode vss sulvane_unit
Xt2_unit3 t2_common vsource vcascode vss sulvane_unit
Xt2_unit4 t2_common vsource vcascode vss sulvane_unit
Xt2_unit5 t2_common vsource vcascode vss sulvane_unit
Xt2_unit6 t2_common vsource vcascode vss sulvane_unit
Xt2_unit7 t2_common vsource vcascode vss sulvane_unit
Xt2_unit8 t2_common vsource vcascode vss sulvane_unit
Xt2_unit9 t2_common vsource vcascode vss sulvane_unit
Xt2_unit10 t2_common vsource vcascode vss sulvane_unit
Xt2_unit11 t2_common vsource vcascode vss sulvane_unit
Xt2_unit12 t2_common vsource vcascode vss sulvane_unit
Xt2_unit13 t2_common vsource vcascode vss sulvane_unit
Xt2_unit14 t2_common vsource vcascode vss sulvane_unit
Xt2_unit15 t2_common vsource vcascode vss sulvane_unit

* t3 units
Xt3_unit0 t3_common vsource vcascode vss sulvane_unit
Xt3_unit1 t3_common vsource vcascode vss sulvane_unit
Xt3_unit2 t3_common vsource vcascode vss sulvane_unit
Xt3_unit3 t3_common vsource vcascode vss sulvane_unit
Xt3_unit4 t3_common vsource vcascode vss sulvane_unit
Xt3_unit5 t3_common vsource vcascode vss sulvane_unit
Xt3_unit6 t3_common vsource vcascode vss sulvane_unit
Xt3_unit7 t3_common vsource vcascode vss sulvane_unit
Xt3_unit8 t3_common vsource vcascode vss sulvane_unit
Xt3_unit9 t3_common vsource vcascode vss sulvane_unit
Xt3_unit10 t3_common vsource vcascode vss sulvane_unit
Xt3_unit11 t3_common vsource vcascode vss sulvane_unit
Xt3_unit12 t3_common vsource vcascode vss sulvane_unit
Xt3_unit13 t3_common vsource vcascode vss sulvane_unit
Xt3_unit14 t3_common vsource vcascode vss sulvane_unit
Xt3_unit15 t3_common vsource vcascode vss sulvane_unit

* t4 units
Xt4_unit0 t4_common vsource vcascode vss sulvane_unit
Xt4_unit1 t4_common vsource vcascode vss sulvane_unit
Xt4_unit2 t4_common vsource vcascode vss sulvane_unit
Xt4_unit3 t4_common vsource vcascode vss sulvane_unit
Xt4_unit4 t4_common vsource vcascode vss sulvane_unit
Xt4_unit5 t4_common vsource vcascode vss sulvane_unit
Xt4_unit6 t4_common vsource vcascode vss sulvane_unit
Xt4_unit7 t4_common vsource vcascode vss sulvane_unit
Xt4_unit8 t4_common vsource vcascode vss sulvane_unit
Xt4_unit9 t4_common vsource vcascode vss sulvane_unit
Xt4_unit10 t4_common vsource vcascode vss sulvane_unit
Xt4_unit11 t4_common vsource vcascode vss sulvane_unit
Xt4_unit12 t4_common vsource vcascode vss sulvane_unit
Xt4_unit13 t4_common vsource vcascode vss sulvane_unit
Xt4_unit14 t4_common vsource vcascode vss sulvane_unit
Xt4_unit15 t4_common vsource vcascode vss sulvane_unit

* t5 units
Xt5_unit0 t5_common vsource vcascode vss sulvane_unit
Xt5_unit1 t5_common vsource vcascode vss sulvane_unit
Xt5_unit2 t5_common vsource vcascode vss sulvane_unit
Xt5_unit3 t5_common vsource vcascode vss sulvane_unit
Xt5_unit4 t5_common vsource vcascode vss sulvane_unit
Xt5_unit5 t5_common vsource vcascode vss sulvane_unit
Xt5_unit6 t5_common vsource vcascode vss sulvane_unit
Xt5_unit7 t5_common vsource vcascode vss sulvane_unit
Xt5_unit8 t5_common vsource vcascode vss sulvane_unit
Xt5_unit9 t5_common vsource vcascode vss sulvane_unit
Xt5_unit10 t5_common vsource vcascode vss sulvane_unit
Xt5_unit11 t5_common vsource vcascode vss sulvane_unit
Xt5_unit12 t5_common vsource vcascode vss sulvane_unit
Xt5_unit13 t5_common vsource vcascode vss sulvane_unit
Xt5_unit14 t5_common vsource vcascode vss sulvane_unit
Xt5_unit15 t5_common vsource vcascode vss sulvane_unit

* t6 units
Xt6_unit0 t6_common vsource vcascode vss sulvane_unit
Xt6_unit1 t6_common vsource vcascode vss sulvane_unit
Xt6_unit2 t6_common vsource vcascode vss sulvane_unit
Xt6_unit3 t6_common vsource vcascode vss sulvane_unit
Xt6_unit4 t6_common vsource vcascode vss sulvane_unit
Xt6_unit5 t6_common vsource vcascode vss sulvane_unit
Xt6_unit6 t6_common vsource vcascode vss sulvane_unit
Xt6_unit7 t6_common vsource vcascode vss sulvane_unit
Xt6_unit8 t6_common vsource vcascode vss sulvane_unit
Xt6_unit9 t6_common vsource vcascode vss sulvane_unit
Xt6_unit10 t6_common vsource vcascode vss sulvane_unit
Xt6_unit11 t6_common vsource vcascode vss sulvane_unit
Xt6_unit12 t6_common vsource vcascode vss sulvane_unit
Xt6_unit13 t6_common vsource vcascode vss sulvane_unit
Xt6_unit14 t6_common vsource vcascode vss sulvane_unit
Xt6_unit15 t6_common vsource vcascode vss sulvane_unit

* t7 units
Xt7_unit0 t7_common vsource vcascode vss sulvane_unit
Xt7_unit1 t7_common vsource vcascode vss sulvane_unit
Xt7_unit2 t7_common vsource vcascode vss sulvane_unit
Xt7_unit3 t7_common vsource vcascode vss sulvane_unit
Xt7_unit4 t7_common vsource vcascode vss sulvane_unit
Xt7_unit5 t7_common vsource vcascode vss sulvane_unit
Xt7_unit6 t7_common vsource vcascode vss sulvane_unit
Xt7_unit7 t7_common vsource vcascode vss sulvane_unit
Xt7_unit8 t7_common vsource vcascode vss sulvane_unit
Xt7_unit9 t7_common vsource vcascode vss sulvane_unit
Xt7_unit10 t7_common vsource vcascode vss sulvane_unit
Xt7_unit11 t7_common vsource vcascode vss sulvane_unit
Xt7_unit12 t7_common vsource vcascode vss sulvane_unit
Xt7_unit13 t7_common vsource vcascode vss sulvane_unit
Xt7_unit14 t7_common vsource vcascode vss sulvane_unit
Xt7_unit15 t7_common vsource vcascode vss sulvane_unit

* t8 units
Xt8_unit0 t8_common vsource vcascode vss sulvane_unit
Xt8_unit1 t8_common vsource vcascode vss sulvane_unit
Xt8_unit2 t8_common vsource vcascode vss sulvane_unit
Xt8_unit3 t8_common vsource vcascode vss sulvane_unit
Xt8_unit4 t8_common vsource vcascode vss sulvane_unit
Xt8_unit5 t8_common vsource vcascode vss sulvane_unit
Xt8_unit6 t8_common vsource vcascode vss sulvane_unit
Xt8_unit7 t8_common vsource vcascode vss sulvane_unit
Xt8_unit8 t8_common vsource vcascode vss sulvane_unit
Xt8_unit9 t8_common vsource vcascode vss sulvane_unit
Xt8_unit10 t8_common vsource vcascode vss sulvane_unit
Xt8_unit11 t8_common vsource vcascode vss sulvane_unit
Xt8_unit12 t8_common vsource vcascode vss sulvane_unit
Xt8_unit13 t8_common vsource vcascode vss sulvane_unit
Xt8_unit14 t8_common vsource vcascode vss sulvane_unit
Xt8_unit15 t8_common vsource vcascode vss sulvane_unit

* t9 units
Xt9_unit0 t9_common vsource vcascode vss sulvane_unit
Xt9_unit1 t9_common vsource vcascode vss sulvane_unit
Xt9_unit2 t9_common vsource vcascode vss sulvane_unit
Xt9_unit3 t9_common vsource vcascode vss sulvane_unit
Xt9_unit4 t9_common vsource vcascode vss sulvane_unit
Xt9_unit5 t9_common vsource vcascode vss sulvane_unit
Xt9_unit6 t9_common vsource vcascode vss sulvane_unit
Xt9_unit7 t9_common vsource vcascode vss sulvane_unit
Xt9_unit8 t9_common vsource vcascode vss sulvane_unit
Xt9_unit9 t9_common vsource vcascode vss sulvane_unit
Xt9_unit10 t9_common vsource vcascode vss sulvane_unit
Xt9_unit11 t9_common vsource vcascode vss sulvane_unit
Xt9_unit12 t9_common vsource vcascode vss sulvane_unit
Xt9_unit13 t9_common vsource vcascode vss sulvane_unit
Xt9_unit14 t9_common vsource vcascode vss sulvane_unit
Xt9_unit15 t9_common vsource vcascode vss sulvane_unit

* t10 units
Xt10_unit0 t10_common vsource vcascode vss sulvane_unit
Xt10_unit1 t10_common vsource vcascode vss sulvane_unit
Xt10_unit2 t10_common vsource vcascode vss sulvane_unit
Xt10_unit3 t10_common vsource vcascode vss sulvane_unit
Xt10_unit4 t10_common vsource vcascode vss sulvane_unit
Xt10_unit5 t10_common vsource vcascode vss sulvane_unit
Xt10_unit6 t10_common vsource vcascode vss sulvane_unit
Xt10_unit7 t10_common vsource vcascode vss sulvane_unit
Xt10_unit8 t10_common vsource vcascode vss sulvane_unit
Xt10_unit9 t10_common vsource vcascode vss sulvane_unit
Xt10_unit10 t10_common vsource vcascode vss sulvane_unit
Xt10_unit11 t10_common vsource vcascode vss sulvane_unit
Xt10_unit12 t10_common vsource vcascode vss sulvane_unit
Xt10_unit13 t10_common vsource vcascode vss sulvane_unit
Xt10_unit14 t10_common vsource vcascode vss sulvane_unit
Xt10_unit15 t10_common vsource vcascode vss sulvane_unit

* t11 units
Xt11_unit0 t11_common vsource vcascode vss sulvane_unit
Xt11_unit1 t11_common vsource vcascode vss sulvane_unit
Xt11_unit2 t11_common vsource vcascode vss sulvane_unit
Xt11_unit3 t11_common vsource vcascode vss sulvane_unit
Xt11_unit4 t11_common vsource vcascode vss sulvane_unit
Xt11_unit5 t11_common vsource vcascode vss sulvane_unit
Xt11_unit6 t11_common vsource vcascode vss sulvane_unit
Xt11_unit7 t11_common vsource vcascode vss sulvane_unit
Xt11_unit8 t11_common vsource vcascode vss sulvane_unit
Xt11_unit9 t11_common vsource vcascode vss sulvane_unit
Xt11_unit10 t11_common vsource vcascode vss sulvane_unit
Xt11_unit11 t11_common vsource vcascode vss sulvane_unit
Xt11_unit12 t11_common vsource vcascode vss sulvane_unit
Xt11_unit13 t11_common vsource vcascode vss sulvane_unit
Xt11_unit14 t11_common vsource vcascode vss sulvane_unit
Xt11_unit15 t11_common vsource vcascode vss sulvane_unit

* t12 units
Xt12_unit0 t12_common vsource vcascode vss sulvane_unit
Xt12_unit1 t12_common vsource vcascode vss sulvane_unit
Xt12_unit2 t12_common vsource vcascode vss sulvane_unit
Xt12_unit3 t12_common vsource vcascode vss sulvane_unit
Xt12_unit4 t12_common vsource vcascode vss sulvane_unit
Xt12_unit5 t12_common vsource vcascode vss sulvane_unit
Xt12_unit6 t12_common vsource vcascode vss sulvane_unit
Xt12_unit7 t12_common vsource vcascode vss sulvane_unit
Xt12_unit8 t12_common vsource vcascode vss sulvane_unit
Xt12_unit9 t12_common vsource vcascode vss sulvane_unit
Xt12_unit10 t12_common vsource vcascode vss sulvane_unit
Xt12_unit11 t12_common vsource vcascode vss sulvane_unit
Xt12_unit12 t12_common vsource vcascode vss sulvane_unit
Xt12_unit13 t12_common vsource vcascode vss sulvane_unit
Xt12_unit14 t12_common vsource vcascode vss sulvane_unit
Xt12_unit15 t12_common vsource vcascode vss sulvane_unit

* t13 units
Xt13_unit0 t13_common vsource vcascode vss sulvane_unit
Xt13_unit1 t13_common vsource vcascode vss sulvane_unit
Xt13_unit2 t13_common vsource vcascode vss sulvane_unit
Xt13_unit3 t13_common vsource vcascode vss sulvane_unit
Xt13_unit4 t13_common vsource vcascode vss sulvane_unit
Xt13_unit5 t13_common vsource vcascode vss sulvane_unit
Xt13_unit6 t13_common vsource vcascode vss sulvane_unit
Xt13_unit7 t13_common vsource vcascode vss sulvane_unit
Xt13_unit8 t13_common vsource vcascode vss sulvane_unit
Xt13_unit9 t13_common vsource vcascode vss sulvane_unit
Xt13_unit10 t13_common vsource vcascode vss sulvane_unit
Xt13_unit11 t13_common vsource vcascode vss sulvane_unit
Xt13_unit12 t13_common vsource vcascode vss sulvane_unit
Xt13_unit13 t13_common vsource vcascode vss sulvane_unit
Xt13_unit14 t13_common vsource vcascode vss sulvane_unit
Xt13_unit15 t13_common vsource vcascode vss sulvane_unit

* t14 units
Xt14_unit0 t14_common vsource vcascode vss sulvane_unit
Xt14_unit1 t14_common vsource vcascode vss sulvane_unit
Xt14_unit2 t14_common vsource vcascode vss sulvane_unit
Xt14_unit3 t14_common vsource vcascode vss sulvane_unit
Xt14_unit4 t14_common vsource vcascode vss sulvane_unit
Xt14_unit5 t14_common vsource vcascode vss sulvane_unit
Xt14_unit6 t14_common vsource vcascode vss sulvane_unit
Xt14_unit7 t14_common vsource vcascode vss sulvane_unit
Xt14_unit8 t14_common vsource vcascode vss sulvane_unit
Xt14_unit9 t14_common vsource vcascode vss sulvane_unit
Xt14_unit10 t14_common vsource vcascode vss sulvane_unit
Xt14_unit11 t14_common vsource vcascode vss sulvane_unit
Xt14_unit12 t14_common vsource vcascode vss sulvane_unit
Xt14_unit13 t14_common vsource vcascode vss sulvane_unit
Xt14_unit14 t14_common vsource vcascode vss sulvane_unit
Xt14_unit15 t14_common vsource vcascode vss sulvane_unit

* t15 units
Xt15_unit0 t15_common vsource vcascode vss sulvane_unit
Xt15_unit1 t15_common vsource vcascode vss sulvane_unit
Xt15_unit2 t15_common vsource vcascode vss sulvane_unit
Xt15_unit3 t15_common vsource vcascode vss sulvane_unit
Xt15_unit4 t15_common vsource vcascode vss sulvane_unit
Xt15_unit5 t15_common vsource vcascode vss sulvane_unit
Xt15_unit6 t15_common vsource vcascode vss sulvane_unit
Xt15_unit7 t15_common vsource vcascode vss sulvane_unit
Xt15_unit8 t15_common vsource vcascode vss sulvane_unit
Xt15_unit9 t15_common vsource vcascode vss sulvane_unit
Xt15_unit10 t15_common vsource vcascode vss sulvane_unit
Xt15_unit11 t15_common vsource vcascode vss sulvane_unit
Xt15_unit12 t15_common vsource vcascode vss sulvane_unit
Xt15_unit13 t15_common vsource vcascode vss sulvane_unit
Xt15_unit14 t15_common vsource vcascode vss sulvane_unit
Xt15_unit15 t15_common vsource vcascode vss sulvane_unit

* b0 units
Xb0_unit0 b0_common vsource vcascode vss sulvane_unit

* b1 units
Xb1_unit0 b1_common vsource vcascode vss sulvane_unit
Xb1_unit1 b1_common vsource vcascode vss sulvane_unit

* b2 units
Xb2_unit0 b2_common vsource vcascode vss sulvane_unit
Xb2_unit1 b2_common vsource vcascode vss sulvane_unit
Xb2_unit2 b2_common vsource vcascode vss sulvane_unit
Xb2_unit3 b2_common vsource vcascode vss sulvane_unit

* b3 units
Xb3_unit0 b3_common vsource vcascode vss sulvane_unit
Xb3_unit1 b3_common vsource vcascode vss sulvane_unit
Xb3_unit2 b3_common vsource vcascode vss sulvane_unit
Xb3_unit3 b3_common vsource vcascode vss sulvane_unit
Xb3_unit4 b3_common vsource vcascode vss sulvane_unit
Xb3_unit5 b3_common vsource vcascode vss sulvane_unit
Xb3_unit6 b3_common vsource vcascode vss sulvane_unit
Xb3_unit7 b3_common vsource vcascode vss sulvane_unit

* m0 units
Xm0_unit0 m0_common vsource vcascode vss sulvane_unit
Xm0_unit1 m0_common vsource vcascode vss sulvane_unit
Xm0_unit2 m0_common vsource vcascode vss sulvane_unit
Xm0_unit3 m0_common vsource vcascode vss sulvane_unit
Xm0_unit4 m0_common vsource vcascode vss sulvane_unit
Xm0_unit5 m0_common vsource vcascode vss sulvane_unit
Xm0_unit6 m0_common vsource vcascode vss sulvane_unit
Xm0_unit7 m0_common vsource vcascode vss sulvane_unit
Xm0_unit8 m0_common vsource vcascode vss sulvane_unit
Xm0_unit9 m0_common vsource vcascode vss sulvane_unit
Xm0_unit10 m0_common vsource vcascode vss sulvane_unit
Xm0_unit11 m0_common vsource vcascode vss sulvane_unit
Xm0_unit12 m0_common vsource vcascode vss sulvane_unit
Xm0_unit13 m0_common vsource vcascode vss sulvane_unit
Xm0_unit14 m0_common vsource vcascode vss sulvane_unit
Xm0_unit15 m0_common vsource vcascode vss sulvane_unit
.ends sulvane_array
