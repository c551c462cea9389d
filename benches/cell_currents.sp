* Sulvane cell currents

.include $ROOT/spice/sulvane_load.spice

* Supplies and reference current
vavdd avdd 0 {avdd_level}
vdvdd dvdd 0 {dvdd_level}
iiref avdd iref dc 125.5u
xbias iref vsource vcascode vstarve_n vstarve_p vdetector 0 avdd dvdd 0 sulvane_bias

* Switch gates at the driver's rails
* Every cell starts on outn, MSB0 on replica_n. The control block moves one cell at a time to the p side.
vt1_p t1_p_drive 0 dc 0
vt1_n t1_n_drive 0 dc {dvdd_level}
vt2_p t2_p_drive 0 dc 0
vt2_n t2_n_drive 0 dc {dvdd_level}
vt3_p t3_p_drive 0 dc 0
vt3_n t3_n_drive 0 dc {dvdd_level}
vt4_p t4_p_drive 0 dc 0
vt4_n t4_n_drive 0 dc {dvdd_level}
vt5_p t5_p_drive 0 dc 0
vt5_n t5_n_drive 0 dc {dvdd_level}
vt6_p t6_p_drive 0 dc 0
vt6_n t6_n_drive 0 dc {dvdd_level}
vt7_p t7_p_drive 0 dc 0
vt7_n t7_n_drive 0 dc {dvdd_level}
vt8_p t8_p_drive 0 dc 0
vt8_n t8_n_drive 0 dc {dvdd_level}
vt9_p t9_p_drive 0 dc 0
vt9_n t9_n_drive 0 dc {dvdd_level}
vt10_p t10_p_drive 0 dc 0
vt10_n t10_n_drive 0 dc {dvdd_level}
vt11_p t11_p_drive 0 dc 0
vt11_n t11_n_drive 0 dc {dvdd_level}
vt12_p t12_p_drive 0 dc 0
vt12_n t12_n_drive 0 dc {dvdd_level}
vt13_p t13_p_drive 0 dc 0
vt13_n t13_n_drive 0 dc {dvdd_level}
vt14_p t14_p_drive 0 dc 0
vt14_n t14_n_drive 0 dc {dvdd_level}
vt15_p t15_p_drive 0 dc 0
vt15_n t15_n_drive 0 dc {dvdd_level}
vb0_p b0_p_drive 0 dc 0
vb0_n b0_n_drive 0 dc {dvdd_level}
vb1_p b1_p_drive 0 dc 0
vb1_n b1_n_drive 0 dc {dvdd_level}
vb2_p b2_p_drive 0 dc 0
vb2_n b2_n_drive 0 dc {dvdd_level}
vb3_p b3_p_drive 0 dc 0
vb3_n b3_n_drive 0 dc {dvdd_level}
vm0_p m0_p_drive 0 dc 0
vm0_n m0_n_drive 0 dc {dvdd_level}

* Driver output resistance
rt1_p t1_p_drive t1_p 100
rt1_n t1_n_drive t1_n 100
rt2_p t2_p_drive t2_p 100
rt2_n t2_n_drive t2_n 100
rt3_p t3_p_drive t3_p 100
rt3_n t3_n_drive t3_n 100
rt4_p t4_p_drive t4_p 100
rt4_n t4_n_drive t4_n 100
rt5_p t5_p_drive t5_p 100
rt5_n t5_n_drive t5_n 100
rt6_p t6_p_drive t6_p 100
rt6_n t6_n_drive t6_n 100
rt7_p t7_p_drive t7_p 100
rt7_n t7_n_drive t7_n 100
rt8_p t8_p_drive t8_p 100
rt8_n t8_n_drive t8_n 100
rt9_p t9_p_drive t9_p 100
rt9_n t9_n_drive t9_n 100
rt10_p t10_p_drive t10_p 100
rt10_n t10_n_drive t10_n 100
rt11_p t11_p_drive t11_p 100
rt11_n t11_n_drive t11_n 100
rt12_p t12_p_drive t12_p 100
rt12_n t12_n_drive t12_n 100
rt13_p t13_p_drive t13_p 100
rt13_n t13_n_drive t13_n 100
rt14_p t14_p_drive t14_p 100
rt14_n t14_n_drive t14_n 100
rt15_p t15_p_drive t15_p 100
rt15_n t15_n_drive t15_n 100
rb0_p b0_p_drive b0_p 100
rb0_n b0_n_drive b0_n 100
rb1_p b1_p_drive b1_p 100
rb1_n b1_n_drive b1_n 100
rb2_p b2_p_drive b2_p 100
rb2_n b2_n_drive b2_n 100
rb3_p b3_p_drive b3_p 100
rb3_n b3_n_drive b3_n 100
rm0_p m0_p_drive m0_p 100
rm0_n m0_n_drive m0_n 100

* Array, with ammeters in its outp and replica_p legs
xarray array_outp outn array_replica_p replica_n
+ t1_p t1_n t2_p t2_n t3_p t3_n t4_p t4_n t5_p t5_n t6_p t6_n t7_p t7_n t8_p t8_n t9_p t9_n t10_p
+ t10_n t11_p t11_n t12_p t12_n t13_p t13_n t14_p t14_n t15_p t15_n b0_p b0_n b1_p b1_n b2_p b2_n
+ b3_p b3_n m0_p m0_n vsource vcascode 0 sulvane_array
vsense_outp outp array_outp 0
vsense_replica_p replica_p array_replica_p 0

* On-chip terminations and replica load, board terminations
xload outp outn replica_p replica_n avdd 0 sulvane_load
rboard_p outp avdd 50
rboard_n outn avdd 50
