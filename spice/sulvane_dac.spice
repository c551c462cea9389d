* Sulvane DAC macro

* The bench includes the array view it needs: sulvane_array.spice, or sulvane_array_nominal.spice where no
* mismatch is drawn.
.include sulvane_cell.spice
.include sulvane_group.spice
.include sulvane_binary_group.spice
.include sulvane_load.spice
.include sulvane_detector.spice

.subckt sulvane_dac avdd dvdd vss clk
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ bin0 bin1 bin2 bin3 ref outp outn iref
+ trim_t1_0 trim_t1_1 trim_t1_2 trim_t1_3 trim_t2_0 trim_t2_1 trim_t2_2 trim_t2_3
+ trim_t3_0 trim_t3_1 trim_t3_2 trim_t3_3 trim_t4_0 trim_t4_1 trim_t4_2 trim_t4_3
+ trim_t5_0 trim_t5_1 trim_t5_2 trim_t5_3 trim_t6_0 trim_t6_1 trim_t6_2 trim_t6_3
+ trim_t7_0 trim_t7_1 trim_t7_2 trim_t7_3 trim_t8_0 trim_t8_1 trim_t8_2 trim_t8_3
+ trim_t9_0 trim_t9_1 trim_t9_2 trim_t9_3 trim_t10_0 trim_t10_1 trim_t10_2 trim_t10_3
+ trim_t11_0 trim_t11_1 trim_t11_2 trim_t11_3 trim_t12_0 trim_t12_1 trim_t12_2 trim_t12_3
+ trim_t13_0 trim_t13_1 trim_t13_2 trim_t13_3 trim_t14_0 trim_t14_1 trim_t14_2 trim_t14_3
+ trim_t15_0 trim_t15_1 trim_t15_2 trim_t15_3 trim_b_0 trim_b_1 trim_b_2 trim_b_3
+ trim_m0_0 trim_m0_1 trim_m0_2 trim_m0_3
+ pd_en pd_reset pd_swap pd_binary pd_lead

* Bias
xbias iref vsource vcascode vstarve_n vstarve_p vdetector pd_en avdd dvdd vss sulvane_bias

* Clock tree
* Two root stages, four branches of five leaves. Three leaves are dummies so every branch carries the same load.
* inv_4 takes the pad's buffer, inv_16 drives the four branches and 40 fF of trunk, each inv_16 drives five leaves
* and 30 fF, and each inv_4 leaf drives one delay buffer input. The branch and leaf are larger than their fan-out
* needs because every group's mismatch in them adds to the untrimmed skew, and a sharp edge into each stage keeps
* its trip-point spread from turning into time.
xclock_root_first tree_a clk dvdd vss sg13g2_inv_4
xclock_root_second tree_b tree_a dvdd vss sg13g2_inv_16
xwire_root tree_b vss cparasitic C=40f
xclock_branch_1 tree_c1 tree_b dvdd vss sg13g2_inv_16
xclock_branch_2 tree_c2 tree_b dvdd vss sg13g2_inv_16
xclock_branch_3 tree_c3 tree_b dvdd vss sg13g2_inv_16
xclock_branch_4 tree_c4 tree_b dvdd vss sg13g2_inv_16
xwire_branch_1 tree_c1 vss cparasitic C=30f
xwire_branch_2 tree_c2 vss cparasitic C=30f
xwire_branch_3 tree_c3 vss cparasitic C=30f
xwire_branch_4 tree_c4 vss cparasitic C=30f
xclock_leaf_t1 leaf_t1 tree_c1 dvdd vss sg13g2_inv_4
xclock_leaf_t2 leaf_t2 tree_c1 dvdd vss sg13g2_inv_4
xclock_leaf_t3 leaf_t3 tree_c1 dvdd vss sg13g2_inv_4
xclock_leaf_t4 leaf_t4 tree_c1 dvdd vss sg13g2_inv_4
xclock_leaf_m0 leaf_m0 tree_c1 dvdd vss sg13g2_inv_4
xclock_leaf_t5 leaf_t5 tree_c2 dvdd vss sg13g2_inv_4
xclock_leaf_t6 leaf_t6 tree_c2 dvdd vss sg13g2_inv_4
xclock_leaf_t7 leaf_t7 tree_c2 dvdd vss sg13g2_inv_4
xclock_leaf_t8 leaf_t8 tree_c2 dvdd vss sg13g2_inv_4
xclock_leaf_d2 leaf_d2 tree_c2 dvdd vss sg13g2_inv_4
xclock_leaf_t9 leaf_t9 tree_c3 dvdd vss sg13g2_inv_4
xclock_leaf_t10 leaf_t10 tree_c3 dvdd vss sg13g2_inv_4
xclock_leaf_t11 leaf_t11 tree_c3 dvdd vss sg13g2_inv_4
xclock_leaf_t12 leaf_t12 tree_c3 dvdd vss sg13g2_inv_4
xclock_leaf_d3 leaf_d3 tree_c3 dvdd vss sg13g2_inv_4
xclock_leaf_t13 leaf_t13 tree_c4 dvdd vss sg13g2_inv_4
xclock_leaf_t14 leaf_t14 tree_c4 dvdd vss sg13g2_inv_4
xclock_leaf_t15 leaf_t15 tree_c4 dvdd vss sg13g2_inv_4
xclock_leaf_b leaf_b tree_c4 dvdd vss sg13g2_inv_4
xclock_leaf_d4 leaf_d4 tree_c4 dvdd vss sg13g2_inv_4

* Dummy leaf loads
xdummy_d2 leaf_d2 vss cparasitic C=5f
xdummy_d3 leaf_d3 vss cparasitic C=5f
xdummy_d4 leaf_d4 vss cparasitic C=5f

* Timing groups
xgroup_t1 leaf_t1 clock_t1 therm1 trim_t1_0 trim_t1_1 trim_t1_2 trim_t1_3 vstarve_n vstarve_p t1_p t1_n dvdd vss sulvane_group
xgroup_t2 leaf_t2 clock_t2 therm2 trim_t2_0 trim_t2_1 trim_t2_2 trim_t2_3 vstarve_n vstarve_p t2_p t2_n dvdd vss sulvane_group
xgroup_t3 leaf_t3 clock_t3 therm3 trim_t3_0 trim_t3_1 trim_t3_2 trim_t3_3 vstarve_n vstarve_p t3_p t3_n dvdd vss sulvane_group
xgroup_t4 leaf_t4 clock_t4 therm4 trim_t4_0 trim_t4_1 trim_t4_2 trim_t4_3 vstarve_n vstarve_p t4_p t4_n dvdd vss sulvane_group
xgroup_t5 leaf_t5 clock_t5 therm5 trim_t5_0 trim_t5_1 trim_t5_2 trim_t5_3 vstarve_n vstarve_p t5_p t5_n dvdd vss sulvane_group
xgroup_t6 leaf_t6 clock_t6 therm6 trim_t6_0 trim_t6_1 trim_t6_2 trim_t6_3 vstarve_n vstarve_p t6_p t6_n dvdd vss sulvane_group
xgroup_t7 leaf_t7 clock_t7 therm7 trim_t7_0 trim_t7_1 trim_t7_2 trim_t7_3 vstarve_n vstarve_p t7_p t7_n dvdd vss sulvane_group
xgroup_t8 leaf_t8 clock_t8 therm8 trim_t8_0 trim_t8_1 trim_t8_2 trim_t8_3 vstarve_n vstarve_p t8_p t8_n dvdd vss sulvane_group
xgroup_t9 leaf_t9 clock_t9 therm9 trim_t9_0 trim_t9_1 trim_t9_2 trim_t9_3 vstarve_n vstarve_p t9_p t9_n dvdd vss sulvane_group
xgroup_t10 leaf_t10 clock_t10 therm10 trim_t10_0 trim_t10_1 trim_t10_2 trim_t10_3 vstarve_n vstarve_p t10_p t10_n dvdd vss sulvane_group
xgroup_t11 leaf_t11 clock_t11 therm11 trim_t11_0 trim_t11_1 trim_t11_2 trim_t11_3 vstarve_n vstarve_p t11_p t11_n dvdd vss sulvane_group
xgroup_t12 leaf_t12 clock_t12 therm12 trim_t12_0 trim_t12_1 trim_t12_2 trim_t12_3 vstarve_n vstarve_p t12_p t12_n dvdd vss sulvane_group
xgroup_t13 leaf_t13 clock_t13 therm13 trim_t13_0 trim_t13_1 trim_t13_2 trim_t13_3 vstarve_n vstarve_p t13_p t13_n dvdd vss sulvane_group
xgroup_t14 leaf_t14 clock_t14 therm14 trim_t14_0 trim_t14_1 trim_t14_2 trim_t14_3 vstarve_n vstarve_p t14_p t14_n dvdd vss sulvane_group
xgroup_t15 leaf_t15 clock_t15 therm15 trim_t15_0 trim_t15_1 trim_t15_2 trim_t15_3 vstarve_n vstarve_p t15_p t15_n dvdd vss sulvane_group
xgroup_b leaf_b clock_b bin0 bin1 bin2 bin3 trim_b_0 trim_b_1 trim_b_2 trim_b_3 vstarve_n vstarve_p
+ b0_p b0_n b1_p b1_n b2_p b2_n b3_p b3_n dvdd vss sulvane_binary_group
xgroup_m0 leaf_m0 clock_m0 ref trim_m0_0 trim_m0_1 trim_m0_2 trim_m0_3 vstarve_n vstarve_p m0_p m0_n dvdd vss sulvane_group

* Array
xarray outp outn replica_p replica_n
+ t1_p t1_n t2_p t2_n t3_p t3_n t4_p t4_n t5_p t5_n t6_p t6_n t7_p t7_n t8_p t8_n
+ t9_p t9_n t10_p t10_n t11_p t11_n t12_p t12_n t13_p t13_n t14_p t14_n t15_p t15_n
+ b0_p b0_n b1_p b1_n b2_p b2_n b3_p b3_n m0_p m0_n vsource vcascode vss sulvane_array

* Terminations and replica load
xload outp outn replica_p replica_n avdd vss sulvane_load

* Phase detector
xdetector outp outn replica_p replica_n pd_en pd_reset pd_swap pd_binary pd_lead vdetector avdd dvdd vss
+ sulvane_detector
.ends sulvane_dac
