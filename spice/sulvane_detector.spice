* Sulvane lead-lag phase detector

.subckt sulvane_detector input_p input_n reference_p reference_n pd_en pd_reset pd_swap pd_binary pd_lead
+ vdetector avdd dvdd vss

* Bias the chains and buffer the controls
xbias pd_en pd_reset pd_swap vdetector enable enable_b reset_b swap swap_b tail_bias pump_bias input_bias
+ avdd dvdd vss sulvane_detector_bias

* Amplify and slice the group's output
* The divider on this side is never switched in. It gives the input coupling the same load as the replica's.
xin_first input_p input_n in_gate_p in_gate_n in_first_p in_first_n input_bias tail_bias avdd vss
+ sulvane_input_stage
xin_divider in_gate_p in_gate_n vss vss sulvane_divider
xin_second in_first_p in_first_n in_couple1_p in_couple1_n in_second_p in_second_n input_bias tail_bias avdd vss
+ sulvane_gain_stage
xin_third in_second_p in_second_n in_couple2_p in_couple2_n in_third_p in_third_n input_bias tail_bias avdd vss
+ sulvane_gain_stage
xin_slicer in_third_p in_third_n in_slice enable tail_bias dvdd vss sulvane_slicer
xin_exchange in_slice swap in_rise dvdd vss sulvane_exchange

* Amplify and slice MSB0's replica, scaled to B's 15/16 step and slowed to B's edge while pd_binary is high
* B's four cells on their weighted switches step more softly than one 16-unit cell, and the chains read the softer
* step about 2 ps late at typical (3 ps at the slow corner), so the replica gets B's edge as well as B's size.
xref_binary_load reference_p reference_n pd_binary vss sulvane_binary_load
xref_first reference_p reference_n ref_gate_p ref_gate_n ref_first_p ref_first_n input_bias tail_bias avdd vss
+ sulvane_input_stage
xref_divider ref_gate_p ref_gate_n pd_binary vss sulvane_divider
xref_second ref_first_p ref_first_n ref_couple1_p ref_couple1_n ref_second_p ref_second_n input_bias tail_bias avdd
+ vss sulvane_gain_stage
xref_third ref_second_p ref_second_n ref_couple2_p ref_couple2_n ref_third_p ref_third_n input_bias tail_bias avdd
+ vss sulvane_gain_stage
xref_slicer ref_third_p ref_third_n ref_slice enable tail_bias dvdd vss sulvane_slicer
xref_exchange ref_slice swap ref_rise dvdd vss sulvane_exchange

* Pump the interval between the selected edges and read it
xpump in_rise ref_rise pump_bias reset_b sum_p sum_n dvdd vss sulvane_pump
xreadout sum_p sum_n pump_bias enable enable_b pd_lead dvdd vss sulvane_readout

.ends sulvane_detector
