* Delay buffer step, monotonicity and range over codes 0 to 15

.include $ROOT/spice/sulvane_cell.spice

* supplies and reference
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvss vss 0 0
Iref avdd iref 125.5u
Vpd_en pd_en 0 0

* bias
Xbias iref vsource vcascode vstarve_n vstarve_p vdetector pd_en avdd dvdd vss sulvane_bias

* clock at 1 GHz into each tree leaf, the kit's sg13g2_inv_4 as in the macro
Vclock clock_source 0 pulse({dvdd} 0 0.2n 35p 35p 465p 1n)

* cell data toggling every cycle, launched mid-cycle
Vdata data_source 0 pulse(0 {dvdd} 0.7n 40p 40p 960p 2n)

* trim levels
Vtrim_high trim_high 0 {dvdd}

* one buffer per code, each with its cell, dummy clock load, switch pair and units
* The 16 units of a cell share one instance with m here; only the switch's common node matters to this bench.
Xleaf0 clock_in_0 clock_source dvdd vss sg13g2_inv_4
Rtrim0_0 trim0_0 vss 100
Rtrim0_1 trim0_1 vss 100
Rtrim0_2 trim0_2 vss 100
Rtrim0_3 trim0_3 vss 100
Xdelay0 clock_in_0 clock_out_0 trim0_0 trim0_1 trim0_2 trim0_3 vstarve_n vstarve_p dvdd vss sulvane_delay
Rdata0 data_source data_0 2k
Xcell0 data_0 clock_out_0 gate_p_0 gate_n_0 dvdd vss sulvane_cell
Xswitch0 avdd avdd gate_p_0 gate_n_0 common_0 vss sulvane_switch
Xunits0 common_0 vsource vcascode vss sulvane_unit m=16
Xdummy0 clock_out_0 dvdd vss sulvane_clock_dummy

Xleaf1 clock_in_1 clock_source dvdd vss sg13g2_inv_4
Rtrim1_0 trim1_0 trim_high 100
Rtrim1_1 trim1_1 vss 100
Rtrim1_2 trim1_2 vss 100
Rtrim1_3 trim1_3 vss 100
Xdelay1 clock_in_1 clock_out_1 trim1_0 trim1_1 trim1_2 trim1_3 vstarve_n vstarve_p dvdd vss sulvane_delay
Rdata1 data_source data_1 2k
Xcell1 data_1 clock_out_1 gate_p_1 gate_n_1 dvdd vss sulvane_cell
Xswitch1 avdd avdd gate_p_1 gate_n_1 common_1 vss sulvane_switch
Xunits1 common_1 vsource vcascode vss sulvane_unit m=16
Xdummy1 clock_out_1 dvdd vss sulvane_clock_dummy

Xleaf2 clock_in_2 clock_source dvdd vss sg13g2_inv_4
Rtrim2_0 trim2_0 vss 100
Rtrim2_1 trim2_1 trim_high 100
Rtrim2_2 trim2_2 vss 100
Rtrim2_3 trim2_3 vss 100
Xdelay2 clock_in_2 clock_out_2 trim2_0 trim2_1 trim2_2 trim2_3 vstarve_n vstarve_p dvdd vss sulvane_delay
Rdata2 data_source data_2 2k
Xcell2 data_2 clock_out_2 gate_p_2 gate_n_2 dvdd vss sulvane_cell
Xswitch2 avdd avdd gate_p_2 gate_n_2 common_2 vss sulvane_switch
Xunits2 common_2 vsource vcascode vss sulvane_unit m=16
Xdummy2 clock_out_2 dvdd vss sulvane_clock_dummy

Xleaf3 clock_in_3 clock_source dvdd vss sg13g2_inv_4
Rtrim3_0 trim3_0 trim_high 100
Rtrim3_1 trim3_1 trim_high 100
Rtrim3_2 trim3_2 vss 100
Rtrim3_3 trim3_3 vss 100
Xdelay3 clock_in_3 clock_out_3 trim3_0 trim3_1 trim3_2 trim3_3 vstarve_n vstarve_p dvdd vss sulvane_delay
Rdata3 data_source data_3 2k
Xcell3 data_3 clock_out_3 gate_p_3 gate_n_3 dvdd vss sulvane_cell
Xswitch3 avdd avdd gate_p_3 gate_n_3 common_3 vss sulvane_switch
Xunits3 common_3 vsource vcascode vss sulvane_unit m=16
Xdummy3 clock_out_3 dvdd vss sulvane_clock_dummy

Xleaf4 clock_in_4 clock_source dvdd vss sg13g2_inv_4
Rtrim4_0 trim4_0 vss 100
Rtrim4_1 trim4_1 vss 100
Rtrim4_2 trim4_2 trim_high 100
Rtrim4_3 trim4_3 vss 100
Xdelay4 clock_in_4 clock_out_4 trim4_0 trim4_1 trim4_2 trim4_3 vstarve_n vstarve_p dvdd vss sulvane_delay
Rdata4 data_source data_4 2k
Xcell4 data_4 clock_out_4 gate_p_4 gate_n_4 dvdd vss sulvane_cell
Xswitch4 avdd avdd gate_p_4 gate_n_4 common_4 vss sulvane_switch
Xunits4 common_4 vsource vcascode vss sulvane_unit m=16
Xdummy4 clock_out_4 dvdd vss sulvane_clock_dummy

Xleaf5 clock_in_5 clock_source dvdd vss sg13g2_inv_4
Rtrim5_0 trim5_0 trim_high 100
Rtrim5_1 trim5_1 vss 100
Rtrim5_2 trim5_2 trim_high 100
Rtrim5_3 trim5_3 vss 100
Xdelay5 clock_in_5 clock_out_5 trim5_0 trim5_1 trim5_2 trim5_3 vstarve_n vstarve_p dvdd vss sulvane_delay
Rdata5 data_source data_5 2k
Xcell5 data_5 clock_out_5 gate_p_5 gate_n_5 dvdd vss sulvane_cell
Xswitch5 avdd avdd gate_p_5 gate_n_5 common_5 vss sulvane_switch
Xunits5 common_5 vsource vcascode vss sulvane_unit m=16
Xdummy5 clock_out_5 dvdd vss sulvane_clock_dummy

Xleaf6 clock_in_6 clock_source dvdd vss sg13g2_inv_4
Rtrim6_0 trim6_0 vss 100
Rtrim6_1 trim6_1 trim_high 100
Rtrim6_2 trim6_2 trim_high 100
Rtrim6_3 trim6_3 vss 100
Xdelay6 clock_in_6 clock_out_6 trim6_0 trim6_1 trim6_2 trim6_3 vstarve_n vstarve_p dvdd vss sulvane_delay
Rdata6 data_source data_6 2k
Xcell6 data_6 clock_out_6 gate_p_6 gate_n_6 dvdd vss sulvane_cell
Xswitch6 avdd avdd gate_p_6 gate_n_6 common_6 vss sulvane_switch
Xunits6 common_6 vsource vcascode vss sulvane_unit m=16
Xdummy6 clock_out_6 dvdd vss sulvane_clock_dummy

Xleaf7 clock_in_7 clock_source dvdd vss sg13g2_inv_4
Rtrim7_0 trim7_0 trim_high 100
Rtrim7_1 trim7_1 trim_high 100
Rtrim7_2 trim7_2 trim_high 100
Rtrim7_3 trim7_3 vss 100
Xdelay7 clock_in_7 clock_out_7 trim7_0 trim7_1 trim7_2 trim7_3 vstarve_n vstarve_p dvdd vss sulvane_delay
Rdata7 data_source data_7 2k
Xcell7 data_7 clock_out_7 gate_p_7 gate_n_7 dvdd vss sulvane_cell
Xswitch7 avdd avdd gate_p_7 gate_n_7 common_7 vss sulvane_switch
Xunits7 common_7 vsource vcascode vss sulvane_unit m=16
Xdummy7 clock_out_7 dvdd vss sulvane_clock_dummy

Xleaf8 clock_in_8 clock_source dvdd vss sg13g2_inv_4
Rtrim8_0 trim8_0 vss 100
Rtrim8_1 trim8_1 vss 100
Rtrim8_2 trim8_2 vss 100
Rtrim8_3 trim8_3 trim_high 100
Xdelay8 clock_in_8 clock_out_8 trim8_0 trim8_1 trim8_2 trim8_3 vstarve_n vstarve_p dvdd vss sulvane_delay
Rdata8 data_source data_8 2k
Xcell8 data_8 clock_out_8 gate_p_8 gate_n_8 dvdd vss sulvane_cell
Xswitch8 avdd avdd gate_p_8 gate_n_8 common_8 vss sulvane_switch
Xunits8 common_8 vsource vcascode vss sulvane_unit m=16
Xdummy8 clock_out_8 dvdd vss sulvane_clock_dummy

Xleaf9 clock_in_9 clock_source dvdd vss sg13g2_inv_4
Rtrim9_0 trim9_0 trim_high 100
Rtrim9_1 trim9_1 vss 100
Rtrim9_2 trim9_2 vss 100
Rtrim9_3 trim9_3 trim_high 100
Xdelay9 clock_in_9 clock_out_9 trim9_0 trim9_1 trim9_2 trim9_3 vstarve_n vstarve_p dvdd vss sulvane_delay
Rdata9 data_source data_9 2k
Xcell9 data_9 clock_out_9 gate_p_9 gate_n_9 dvdd vss sulvane_cell
Xswitch9 avdd avdd gate_p_9 gate_n_9 common_9 vss sulvane_switch
Xunits9 common_9 vsource vcascode vss sulvane_unit m=16
Xdummy9 clock_out_9 dvdd vss sulvane_clock_dummy

Xleaf10 clock_in_10 clock_source dvdd vss sg13g2_inv_4
Rtrim10_0 trim10_0 vss 100
Rtrim10_1 trim10_1 trim_high 100
Rtrim10_2 trim10_2 vss 100
Rtrim10_3 trim10_3 trim_high 100
Xdelay10 clock_in_10 clock_out_10 trim10_0 trim10_1 trim10_2 trim10_3 vstarve_n vstarve_p dvdd vss sulvane_delay
Rdata10 data_source data_10 2k
Xcell10 data_10 clock_out_10 gate_p_10 gate_n_10 dvdd vss sulvane_cell
Xswitch10 avdd avdd gate_p_10 gate_n_10 common_10 vss sulvane_switch
Xunits10 common_10 vsource vcascode vss sulvane_unit m=16
Xdummy10 clock_out_10 dvdd vss sulvane_clock_dummy

Xleaf11 clock_in_11 clock_source dvdd vss sg13g2_inv_4
Rtrim11_0 trim11_0 trim_high 100
Rtrim11_1 trim11_1 trim_high 100
Rtrim11_2 trim11_2 vss 100
Rtrim11_3 trim11_3 trim_high 100
Xdelay11 clock_in_11 clock_out_11 trim11_0 trim11_1 trim11_2 trim11_3 vstarve_n vstarve_p dvdd vss sulvane_delay
Rdata11 data_source data_11 2k
Xcell11 data_11 clock_out_11 gate_p_11 gate_n_11 dvdd vss sulvane_cell
Xswitch11 avdd avdd gate_p_11 gate_n_11 common_11 vss sulvane_switch
Xunits11 common_11 vsource vcascode vss sulvane_unit m=16
Xdummy11 clock_out_11 dvdd vss sulvane_clock_dummy

Xleaf12 clock_in_12 clock_source dvdd vss sg13g2_inv_4
Rtrim12_0 trim12_0 vss 100
Rtrim12_1 trim12_1 vss 100
Rtrim12_2 trim12_2 trim_high 100
Rtrim12_3 trim12_3 trim_high 100
Xdelay12 clock_in_12 clock_out_12 trim12_0 trim12_1 trim12_2 trim12_3 vstarve_n vstarve_p dvdd vss sulvane_delay
Rdata12 data_source data_12 2k
Xcell12 data_12 clock_out_12 gate_p_12 gate_n_12 dvdd vss sulvane_cell
Xswitch12 avdd avdd gate_p_12 gate_n_12 common_12 vss sulvane_switch
Xunits12 common_12 vsource vcascode vss sulvane_unit m=16
Xdummy12 clock_out_12 dvdd vss sulvane_clock_dummy

Xleaf13 clock_in_13 clock_source dvdd vss sg13g2_inv_4
Rtrim13_0 trim13_0 trim_high 100
Rtrim13_1 trim13_1 vss 100
Rtrim13_2 trim13_2 trim_high 100
Rtrim13_3 trim13_3 trim_high 100
Xdelay13 clock_in_13 clock_out_13 trim13_0 trim13_1 trim13_2 trim13_3 vstarve_n vstarve_p dvdd vss sulvane_delay
Rdata13 data_source data_13 2k
Xcell13 data_13 clock_out_13 gate_p_13 gate_n_13 dvdd vss sulvane_cell
Xswitch13 avdd avdd gate_p_13 gate_n_13 common_13 vss sulvane_switch
Xunits13 common_13 vsource vcascode vss sulvane_unit m=16
Xdummy13 clock_out_13 dvdd vss sulvane_clock_dummy

Xleaf14 clock_in_14 clock_source dvdd vss sg13g2_inv_4
Rtrim14_0 trim14_0 vss 100
Rtrim14_1 trim14_1 trim_high 100
Rtrim14_2 trim14_2 trim_high 100
Rtrim14_3 trim14_3 trim_high 100
Xdelay14 clock_in_14 clock_out_14 trim14_0 trim14_1 trim14_2 trim14_3 vstarve_n vstarve_p dvdd vss sulvane_delay
Rdata14 data_source data_14 2k
Xcell14 data_14 clock_out_14 gate_p_14 gate_n_14 dvdd vss sulvane_cell
Xswitch14 avdd avdd gate_p_14 gate_n_14 common_14 vss sulvane_switch
Xunits14 common_14 vsource vcascode vss sulvane_unit m=16
Xdummy14 clock_out_14 dvdd vss sulvane_clock_dummy

Xleaf15 clock_in_15 clock_source dvdd vss sg13g2_inv_4
Rtrim15_0 trim15_0 trim_high 100
Rtrim15_1 trim15_1 trim_high 100
Rtrim15_2 trim15_2 trim_high 100
Rtrim15_3 trim15_3 trim_high 100
Xdelay15 clock_in_15 clock_out_15 trim15_0 trim15_1 trim15_2 trim15_3 vstarve_n vstarve_p dvdd vss sulvane_delay
Rdata15 data_source data_15 2k
Xcell15 data_15 clock_out_15 gate_p_15 gate_n_15 dvdd vss sulvane_cell
Xswitch15 avdd avdd gate_p_15 gate_n_15 common_15 vss sulvane_switch
Xunits15 common_15 vsource vcascode vss sulvane_unit m=16
Xdummy15 clock_out_15 dvdd vss sulvane_clock_dummy

.control
save v(dvdd) v(clock_in_0) v(clock_out_0) v(clock_in_1) v(clock_out_1) v(clock_in_2) v(clock_out_2) v(clock_in_3) v(clock_out_3) v(clock_in_4) v(clock_out_4) v(clock_in_5) v(clock_out_5) v(clock_in_6) v(clock_out_6) v(clock_in_7) v(clock_out_7) v(clock_in_8) v(clock_out_8) v(clock_in_9) v(clock_out_9) v(clock_in_10) v(clock_out_10) v(clock_in_11) v(clock_out_11) v(clock_in_12) v(clock_out_12) v(clock_in_13) v(clock_out_13) v(clock_in_14) v(clock_out_14) v(clock_in_15) v(clock_out_15)
tran 10p 2.7n

* average delay over the second and third clock edges
let half = v(dvdd)[0]/2
let delay = vector(16)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let total = 0
  foreach edge 2 3
    meas tran edge_delay trig v(clock_in_$code) val=$&half rise=$edge targ v(clock_out_$code) val=$&half rise=$edge
    let total = total + edge_delay
  end
  let delay[$code] = total/2*1e12
end

* steps between neighbouring codes
let step = delay[1,15] - delay[0,14]
let step_max = vecmax(step)
let step_min = vecmin(step)
let range = delay[15] - delay[0]
let delay0 = delay[0]
let delay15 = delay[15]
print delay step
echo "step_max_ps = $&step_max"
echo "step_min_ps = $&step_min"
echo "range_ps = $&range"
echo "delay_code0_ps = $&delay0"
echo "delay_code15_ps = $&delay15"
.endc

.end
