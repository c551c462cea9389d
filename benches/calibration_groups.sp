* Sulvane timing groups, each into its own load

.include $ROOT/spice/sulvane_cell.spice
.include $ROOT/spice/sulvane_group.spice
.include $ROOT/spice/sulvane_binary_group.spice

* Supplies and reference current
vavdd avdd 0 {avdd_level}
vdvdd dvdd 0 {dvdd_level}
iiref avdd iref dc 125.5u
xbias iref vsource vcascode vstarve_n vstarve_p vdetector 0 avdd dvdd 0 sulvane_bias

* Clock and toggling data through kit buffers
vclock clock_source 0 pulse(0 {dvdd_level} 0.5n 30p 30p 0.47n 1n)
xclock_driver clock_root clock_source dvdd 0 sg13g2_buf_8

* Build the macro's clock tree, so each group's branch and leaf mismatch reaches its time
* Groups sit on the branches as in the macro: T1 to T4 and MSB0, T5 to T8, T9 to T12, T13 to T15 and B, with a
* dummy leaf where a branch has four groups. The tracker slice below takes the dummy leaf's place on the second.
xclock_root_first tree_a clock_root dvdd 0 sg13g2_inv_4
xclock_root_second tree_b tree_a dvdd 0 sg13g2_inv_16
xwire_root tree_b 0 cparasitic C=40f
xclock_branch_1 tree_c1 tree_b dvdd 0 sg13g2_inv_16
xclock_branch_2 tree_c2 tree_b dvdd 0 sg13g2_inv_16
xclock_branch_3 tree_c3 tree_b dvdd 0 sg13g2_inv_16
xclock_branch_4 tree_c4 tree_b dvdd 0 sg13g2_inv_16
xwire_branch_1 tree_c1 0 cparasitic C=30f
xwire_branch_2 tree_c2 0 cparasitic C=30f
xwire_branch_3 tree_c3 0 cparasitic C=30f
xwire_branch_4 tree_c4 0 cparasitic C=30f
xclock_leaf_d3 leaf_d3 tree_c3 dvdd 0 sg13g2_inv_4
xclock_leaf_d4 leaf_d4 tree_c4 dvdd 0 sg13g2_inv_4
xdummy_d3 leaf_d3 0 cparasitic C=5f
xdummy_d4 leaf_d4 0 cparasitic C=5f
* The bench adds the data source vtoggle at toggle_source, which toggles for two cycles launched on the edges at
* 3.5 ns and 4.5 ns (and, in the corner run, again at 7.5 ns and 8.5 ns), then rests, so the code sweep's clock
* edges all see the same flip-flop state.
xtoggle_driver toggle toggle_source dvdd 0 sg13g2_buf_8

* One slice: leaf, timing group, switch pair, units, load
* The units of a slice share one instance with m, so their current mismatch is drawn once. That matters for
* amplitude, not for the switching instant that this bench measures.
* The common node and the switch gates carry the group's own wiring capacitance from the array's netlist, which
* the bench passes in as parameters.
.subckt timing_slice tree toggle trim0 trim1 trim2 trim3 output_p output_n vsource vcascode vstarve_n vstarve_p
+ avdd dvdd vss units=16 common_load=0 gate_p_load=0 gate_n_load=0
xleaf leaf tree dvdd vss sg13g2_inv_4
xgroup leaf group_clock toggle trim0 trim1 trim2 trim3 vstarve_n vstarve_p gate_p gate_n dvdd vss sulvane_group
xswitch output_p output_n gate_p gate_n common vss sulvane_switch
xunit common vsource vcascode vss sulvane_unit m={units}
ccommon common vss {common_load}
cgate_p gate_p vss {gate_p_load}
cgate_n gate_n vss {gate_n_load}
rload_p output_p avdd 25
rload_n output_n avdd 25
cload_p output_p vss 400f
cload_n output_n vss 400f
.ends timing_slice

* Binary group: four cells behind one delay buffer
.subckt binary_slice tree toggle trim0 trim1 trim2 trim3 output_p output_n vsource vcascode vstarve_n vstarve_p
+ avdd dvdd vss common_load0=0 common_load1=0 common_load2=0 common_load3=0 gate_p_load0=0 gate_p_load1=0
+ gate_p_load2=0 gate_p_load3=0 gate_n_load0=0 gate_n_load1=0 gate_n_load2=0 gate_n_load3=0
xleaf leaf tree dvdd vss sg13g2_inv_4
xgroup leaf group_clock toggle toggle toggle toggle trim0 trim1 trim2 trim3 vstarve_n vstarve_p
+ gate_p0 gate_n0 gate_p1 gate_n1 gate_p2 gate_n2 gate_p3 gate_n3 dvdd vss sulvane_binary_group
xswitch0 output_p output_n gate_p0 gate_n0 common0 vss sulvane_switch_b0
xswitch1 output_p output_n gate_p1 gate_n1 common1 vss sulvane_switch_b1
xswitch2 output_p output_n gate_p2 gate_n2 common2 vss sulvane_switch_b2
xswitch3 output_p output_n gate_p3 gate_n3 common3 vss sulvane_switch_b3
xunit0 common0 vsource vcascode vss sulvane_unit m=1
xunit1 common1 vsource vcascode vss sulvane_unit m=2
xunit2 common2 vsource vcascode vss sulvane_unit m=4
xunit3 common3 vsource vcascode vss sulvane_unit m=8
ccommon0 common0 vss {common_load0}
ccommon1 common1 vss {common_load1}
ccommon2 common2 vss {common_load2}
ccommon3 common3 vss {common_load3}
cgate_p0 gate_p0 vss {gate_p_load0}
cgate_p1 gate_p1 vss {gate_p_load1}
cgate_p2 gate_p2 vss {gate_p_load2}
cgate_p3 gate_p3 vss {gate_p_load3}
cgate_n0 gate_n0 vss {gate_n_load0}
cgate_n1 gate_n1 vss {gate_n_load1}
cgate_n2 gate_n2 vss {gate_n_load2}
cgate_n3 gate_n3 vss {gate_n_load3}
rload_p output_p avdd 25
rload_n output_n avdd 25
cload_p output_p vss 400f
cload_n output_n vss 400f
.ends binary_slice

* Groups
xgroup0 tree_c1 toggle trim0_0 trim0_1 trim0_2 trim0_3 out0_p out0_n vsource vcascode vstarve_n vstarve_p avdd dvdd 0 timing_slice
+ common_load={common_load_t1} gate_p_load={gate_p_load_t1} gate_n_load={gate_n_load_t1}
xgroup1 tree_c1 toggle trim1_0 trim1_1 trim1_2 trim1_3 out1_p out1_n vsource vcascode vstarve_n vstarve_p avdd dvdd 0 timing_slice
+ common_load={common_load_t2} gate_p_load={gate_p_load_t2} gate_n_load={gate_n_load_t2}
xgroup2 tree_c1 toggle trim2_0 trim2_1 trim2_2 trim2_3 out2_p out2_n vsource vcascode vstarve_n vstarve_p avdd dvdd 0 timing_slice
+ common_load={common_load_t3} gate_p_load={gate_p_load_t3} gate_n_load={gate_n_load_t3}
xgroup3 tree_c1 toggle trim3_0 trim3_1 trim3_2 trim3_3 out3_p out3_n vsource vcascode vstarve_n vstarve_p avdd dvdd 0 timing_slice
+ common_load={common_load_t4} gate_p_load={gate_p_load_t4} gate_n_load={gate_n_load_t4}
xgroup4 tree_c2 toggle trim4_0 trim4_1 trim4_2 trim4_3 out4_p out4_n vsource vcascode vstarve_n vstarve_p avdd dvdd 0 timing_slice
+ common_load={common_load_t5} gate_p_load={gate_p_load_t5} gate_n_load={gate_n_load_t5}
xgroup5 tree_c2 toggle trim5_0 trim5_1 trim5_2 trim5_3 out5_p out5_n vsource vcascode vstarve_n vstarve_p avdd dvdd 0 timing_slice
+ common_load={common_load_t6} gate_p_load={gate_p_load_t6} gate_n_load={gate_n_load_t6}
xgroup6 tree_c2 toggle trim6_0 trim6_1 trim6_2 trim6_3 out6_p out6_n vsource vcascode vstarve_n vstarve_p avdd dvdd 0 timing_slice
+ common_load={common_load_t7} gate_p_load={gate_p_load_t7} gate_n_load={gate_n_load_t7}
xgroup7 tree_c2 toggle trim7_0 trim7_1 trim7_2 trim7_3 out7_p out7_n vsource vcascode vstarve_n vstarve_p avdd dvdd 0 timing_slice
+ common_load={common_load_t8} gate_p_load={gate_p_load_t8} gate_n_load={gate_n_load_t8}
xgroup8 tree_c3 toggle trim8_0 trim8_1 trim8_2 trim8_3 out8_p out8_n vsource vcascode vstarve_n vstarve_p avdd dvdd 0 timing_slice
+ common_load={common_load_t9} gate_p_load={gate_p_load_t9} gate_n_load={gate_n_load_t9}
xgroup9 tree_c3 toggle trim9_0 trim9_1 trim9_2 trim9_3 out9_p out9_n vsource vcascode vstarve_n vstarve_p avdd dvdd 0 timing_slice
+ common_load={common_load_t10} gate_p_load={gate_p_load_t10} gate_n_load={gate_n_load_t10}
xgroup10 tree_c3 toggle trim10_0 trim10_1 trim10_2 trim10_3 out10_p out10_n vsource vcascode vstarve_n vstarve_p avdd dvdd 0 timing_slice
+ common_load={common_load_t11} gate_p_load={gate_p_load_t11} gate_n_load={gate_n_load_t11}
xgroup11 tree_c3 toggle trim11_0 trim11_1 trim11_2 trim11_3 out11_p out11_n vsource vcascode vstarve_n vstarve_p avdd dvdd 0 timing_slice
+ common_load={common_load_t12} gate_p_load={gate_p_load_t12} gate_n_load={gate_n_load_t12}
xgroup12 tree_c4 toggle trim12_0 trim12_1 trim12_2 trim12_3 out12_p out12_n vsource vcascode vstarve_n vstarve_p avdd dvdd 0 timing_slice
+ common_load={common_load_t13} gate_p_load={gate_p_load_t13} gate_n_load={gate_n_load_t13}
xgroup13 tree_c4 toggle trim13_0 trim13_1 trim13_2 trim13_3 out13_p out13_n vsource vcascode vstarve_n vstarve_p avdd dvdd 0 timing_slice
+ common_load={common_load_t14} gate_p_load={gate_p_load_t14} gate_n_load={gate_n_load_t14}
xgroup14 tree_c4 toggle trim14_0 trim14_1 trim14_2 trim14_3 out14_p out14_n vsource vcascode vstarve_n vstarve_p avdd dvdd 0 timing_slice
+ common_load={common_load_t15} gate_p_load={gate_p_load_t15} gate_n_load={gate_n_load_t15}
xgroup15 tree_c4 toggle trim15_0 trim15_1 trim15_2 trim15_3 out15_p out15_n vsource vcascode vstarve_n vstarve_p avdd dvdd 0 binary_slice
+ common_load0={common_load_b0} common_load1={common_load_b1} common_load2={common_load_b2} common_load3={common_load_b3}
+ gate_p_load0={gate_p_load_b0} gate_p_load1={gate_p_load_b1} gate_p_load2={gate_p_load_b2} gate_p_load3={gate_p_load_b3}
+ gate_n_load0={gate_n_load_b0} gate_n_load1={gate_n_load_b1} gate_n_load2={gate_n_load_b2} gate_n_load3={gate_n_load_b3}
xgroup16 tree_c1 toggle trim16_0 trim16_1 trim16_2 trim16_3 out16_p out16_n vsource vcascode vstarve_n vstarve_p avdd dvdd 0 timing_slice
+ common_load={common_load_m0} gate_p_load={gate_p_load_m0} gate_n_load={gate_n_load_m0}

* Tracker: one more slice, held at code 8, whose clock delay in each step of the code sweep gives the drift that
* every group shares while the biases settle after the operating point
* Without it that drift, about 0.1 ps a nanosecond at typical, entered each code's step and so the comparison of
* a group's code with MSB0's.
xtracker tree_c2 toggle 0 0 0 dvdd tracker_p tracker_n vsource vcascode vstarve_n vstarve_p avdd dvdd 0 timing_slice
+ common_load={common_load_t1} gate_p_load={gate_p_load_t1} gate_n_load={gate_n_load_t1}
