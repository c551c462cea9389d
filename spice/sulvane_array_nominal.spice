* Sulvane current-source array, nominal view

* This view gives each cell's units one instance with m. Without mismatch it is the same circuit as
* sulvane_array.spice, with 40 unit devices in place of 542, and it serves the long transient benches that
* never draw mismatch (dac, power, trim_loop). Benches with mismatch include sulvane_array.spice.

.include sulvane_switch_matrix.spice

.subckt sulvane_array outp outn replica_p replica_n
+ t1_p t1_n t2_p t2_n t3_p t3_n t4_p t4_n t5_p t5_n t6_p t6_n t7_p t7_n t8_p t8_n t9_p t9_n t10_p
+ t10_n t11_p t11_n t12_p t12_n t13_p t13_n t14_p t14_n t15_p t15_n b0_p b0_n b1_p b1_n b2_p b2_n
+ b3_p b3_n m0_p m0_n
+ vsource vcascode vss

* Switch pairs and wiring
xmatrix outp outn replica_p replica_n
+ t1_p t1_n t2_p t2_n t3_p t3_n t4_p t4_n t5_p t5_n t6_p t6_n t7_p t7_n t8_p t8_n t9_p t9_n t10_p
+ t10_n t11_p t11_n t12_p t12_n t13_p t13_n t14_p t14_n t15_p t15_n b0_p b0_n b1_p b1_n b2_p b2_n
+ b3_p b3_n m0_p m0_n
+ t1_common t2_common t3_common t4_common t5_common t6_common t7_common t8_common t9_common t10_common
+ t11_common t12_common t13_common t14_common t15_common b0_common b1_common b2_common b3_common m0_common
+ vsource vcascode vss sulvane_switch_matrix

* Units
Xt1_units t1_common vsource vcascode vss sulvane_unit m=16
Xt2_units t2_common vsource vcascode vss sulvane_unit m=16
Xt3_units t3_common vsource vcascode vss sulvane_unit m=16
Xt4_units t4_common vsource vcascode vss sulvane_unit m=16
Xt5_units t5_common vsource vcascode vss sulvane_unit m=16
Xt6_units t6_common vsource vcascode vss sulvane_unit m=16
Xt7_units t7_common vsource vcascode vss sulvane_unit m=16
Xt8_units t8_common vsource vcascode vss sulvane_unit m=16
Xt9_units t9_common vsource vcascode vss sulvane_unit m=16
Xt10_units t10_common vsource vcascode vss sulvane_unit m=16
Xt11_units t11_common vsource vcascode vss sulvane_unit m=16
Xt12_units t12_common vsource vcascode vss sulvane_unit m=16
Xt13_units t13_common vsource vcascode vss sulvane_unit m=16
Xt14_units t14_common vsource vcascode vss sulvane_unit m=16
Xt15_units t15_common vsource vcascode vss sulvane_unit m=16
Xb0_units b0_common vsource vcascode vss sulvane_unit m=1
Xb1_units b1_common vsource vcascode vss sulvane_unit m=2
Xb2_units b2_common vsource vcascode vss sulvane_unit m=4
Xb3_units b3_common vsource vcascode vss sulvane_unit m=8
Xm0_units m0_common vsource vcascode vss sulvane_unit m=16
.ends sulvane_array
