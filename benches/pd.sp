Sulvane lead-lag detector against MSB0: flip points from real cells, lead, lag and mixed skews

* Use gear with reltol 2e-4, abstol 1e-10 and KLU, which took 20% to 30% less CPU time than the project's gear and
* 1e-4 and moved the first detector's ideal-step flip points by at most 0.16 ps (typical 27 C, slow -40 C and 85 C).
.option method=gear reltol=2e-4 abstol=1e-10 klu

.include $ROOT/spice/sulvane_cell.spice
.include $ROOT/spice/sulvane_array_nominal.spice
.include $ROOT/spice/sulvane_load.spice
.include $ROOT/spice/sulvane_detector.spice

* The deck runs five times. The first two runs (windows = 0) hold the real-cell cases for 11 ns, with pd_swap low
* and then high. The next three (windows = 1) hold the ideal-step windows of 200 cycles, first with the group 3 ps
* early (case 1), then 3 ps late, then with only its rising transition 6 ps late (case 3, thermometer detector
* alone). The control block switches between them with alterparam and reset, which keep a mismatch sample's draws,
* so each detector meets every case of its own step and neither kind of run carries the other's devices.
.param windows=0 polarity=0 case=1 rising=-3e-12 falling=-3e-12

* Cost with the capacitor-coupled detector: 13.6 CPU minutes at typical 27 C (signoff sim of pd, three runs at
* once), 5.6 of them in the real-cell runs and 3.3, 3.3 and 1.5 in the three windows.

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

.if (windows == 0)

* Flip points from real cells
* A group's flip point is the skew, its output's switching time less MSB0's at the replica, at which the rising
* edges of the two input amplifiers (in_rise and ref_rise) coincide. Each case times the group's and MSB0's
* output crossings at the middle of their steps, and the amplifier edge that each crossing causes, so every edge
* gives (group crossing less MSB0 crossing) less (group edge less MSB0 edge). sulvane.pd_post averages the edges
* from 5 ns on in each polarity (pd_swap low, then high, from the same operating point, so both see the same
* settling), then the two polarities, which stand for the two transitions. Positive means the group must be late
* for the edges to meet.
* Each case holds a timing group and MSB0 with their clock leaves, delay buffers at code 8, cells, the array,
* sulvane_load, the board's 50 ohm to avdd and 300 fF per output, and its own bias and detector, with the
* detector enabled from the operating point and its integrator held in reset.

* thermometer cell T1 against MSB0, T2 to T8 on, T9 to T15 off, B at 0111
.subckt thermometer_case clock_source data_source pd_en pd_reset pd_swap avdd dvdd vss
iiref avdd iref dc 125.5u
xbias iref vsource vcascode vstarve_n vstarve_p vdetector pd_en avdd dvdd vss sulvane_bias
xclock_driver clock_root clock_source dvdd vss sg13g2_buf_8
xclock_branch tree clock_root dvdd vss sg13g2_inv_8
xwire_tree tree vss cparasitic C=30f
xclock_leaf_group leaf_group tree dvdd vss sg13g2_inv_2
xclock_leaf_m0 leaf_m0 tree dvdd vss sg13g2_inv_2
xclock_leaf_other1 leaf_other1 tree dvdd vss sg13g2_inv_2
xclock_leaf_other2 leaf_other2 tree dvdd vss sg13g2_inv_2
xclock_leaf_other3 leaf_other3 tree dvdd vss sg13g2_inv_2
xdelay_group leaf_group clock_group vss vss vss dvdd vstarve_n vstarve_p dvdd vss sulvane_delay
xdelay_m0 leaf_m0 clock_m0 vss vss vss dvdd vstarve_n vstarve_p dvdd vss sulvane_delay
xdummy_group clock_group dvdd vss sulvane_clock_dummy
xdummy_m0 clock_m0 dvdd vss sulvane_clock_dummy
xbuffer_group data_group data_source dvdd vss sg13g2_buf_2
xbuffer_m0 data_m0 data_source dvdd vss sg13g2_buf_2
xcell_group data_group clock_group t1_p t1_n dvdd vss sulvane_cell
xcell_m0 data_m0 clock_m0 m0_p m0_n dvdd vss sulvane_cell
xarray outp outn replica_p replica_n
+ t1_p t1_n vss dvdd vss dvdd vss dvdd vss dvdd vss dvdd vss dvdd vss dvdd dvdd vss dvdd vss dvdd vss dvdd vss
+ dvdd vss dvdd vss dvdd vss vss dvdd vss dvdd vss dvdd dvdd vss m0_p m0_n vsource vcascode vss sulvane_array
xload outp outn replica_p replica_n avdd vss sulvane_load
rboard_p outp avdd 50
rboard_n outn avdd 50
cpad_p outp vss 300f
cpad_n outn vss 300f
xdetector outp outn replica_p replica_n pd_en pd_reset pd_swap vss lead vdetector avdd dvdd vss sulvane_detector
clead lead vss 10f
.ends thermometer_case

* binary group's four cells on one delay buffer against MSB0, T1 to T8 on, T9 to T15 off
.subckt binary_case clock_source data_source pd_en pd_reset pd_swap avdd dvdd vss
iiref avdd iref dc 125.5u
xbias iref vsource vcascode vstarve_n vstarve_p vdetector pd_en avdd dvdd vss sulvane_bias
xclock_driver clock_root clock_source dvdd vss sg13g2_buf_8
xclock_branch tree clock_root dvdd vss sg13g2_inv_8
xwire_tree tree vss cparasitic C=30f
xclock_leaf_group leaf_group tree dvdd vss sg13g2_inv_2
xclock_leaf_m0 leaf_m0 tree dvdd vss sg13g2_inv_2
xclock_leaf_other1 leaf_other1 tree dvdd vss sg13g2_inv_2
xclock_leaf_other2 leaf_other2 tree dvdd vss sg13g2_inv_2
xclock_leaf_other3 leaf_other3 tree dvdd vss sg13g2_inv_2
xdelay_group leaf_group clock_group vss vss vss dvdd vstarve_n vstarve_p dvdd vss sulvane_delay
xdelay_m0 leaf_m0 clock_m0 vss vss vss dvdd vstarve_n vstarve_p dvdd vss sulvane_delay
xdummy_m0 clock_m0 dvdd vss sulvane_clock_dummy
xbuffer_b0 data_b0 data_source dvdd vss sg13g2_buf_2
xbuffer_b1 data_b1 data_source dvdd vss sg13g2_buf_2
xbuffer_b2 data_b2 data_source dvdd vss sg13g2_buf_2
xbuffer_b3 data_b3 data_source dvdd vss sg13g2_buf_2
xbuffer_m0 data_m0 data_source dvdd vss sg13g2_buf_2
xcell_b0 data_b0 clock_group b0_p b0_n dvdd vss sulvane_cell
xcell_b1 data_b1 clock_group b1_p b1_n dvdd vss sulvane_cell
xcell_b2 data_b2 clock_group b2_p b2_n dvdd vss sulvane_cell
xcell_b3 data_b3 clock_group b3_p b3_n dvdd vss sulvane_cell
xcell_m0 data_m0 clock_m0 m0_p m0_n dvdd vss sulvane_cell
xarray outp outn replica_p replica_n
+ vss dvdd vss dvdd vss dvdd vss dvdd vss dvdd vss dvdd vss dvdd vss dvdd dvdd vss dvdd vss dvdd vss dvdd vss
+ dvdd vss dvdd vss dvdd vss b0_p b0_n b1_p b1_n b2_p b2_n b3_p b3_n m0_p m0_n vsource vcascode vss sulvane_array
xload outp outn replica_p replica_n avdd vss sulvane_load
rboard_p outp avdd 50
rboard_n outn avdd 50
cpad_p outp vss 300f
cpad_n outn vss 300f
xdetector outp outn replica_p replica_n pd_en pd_reset pd_swap dvdd lead vdetector avdd dvdd vss sulvane_detector
clead lead vss 10f
.ends binary_case

* 1 GHz clock; data toggling every cycle, launched 0.65 ns after each rising edge as the falling-edge rank does
vclock clock_source 0 pulse(0 {dvdd} 0.5n 30p 30p 0.47n 1n)
vdata data_source 0 pulse(0 {dvdd} 1.15n 40p 40p 0.96n 2n)
ven pd_en 0 {dvdd}
vreset pd_reset 0 {dvdd}
vswap pd_swap 0 {polarity * dvdd}
xthermometer clock_source data_source pd_en pd_reset pd_swap avdd dvdd 0 thermometer_case
xbinary clock_source data_source pd_en pd_reset pd_swap avdd dvdd 0 binary_case

.else

* Ideal-step windows: enable, reset, 100 clock cycles in each polarity, read 25 ns after the window
* Release pd_reset 40.5 ns after pd_en, past the detector's start-up (startup_ns).
Iref avdd iref 125.5u
Xbias iref vsource vcascode vstarve_n vstarve_p vdetector pd_en avdd dvdd 0 sulvane_bias
Ven enable_drive 0 PWL(0 0 5n 0 5.05n {dvdd})
Vreset reset_drive 0 PWL(0 {dvdd} 45.5n {dvdd} 45.55n 0)
Vswap swap_drive 0 PWL(0 0 145.5n 0 145.55n {dvdd})
Ren enable_drive pd_en 1k
Rreset reset_drive pd_reset 1k
Rswap swap_drive pd_swap 1k
Rbinary dvdd binary_select 1k

* One detector for each kind of step meets the lead case, the lag case and, for the thermometer step, the mixed
* case in turn. Each source steps through 25 ohm into the extracted output's 1040 fF.
* Outputs sit 100 mV below avdd with the array half on, the replica 6.25 mV below.

* thermometer step against MSB0
Votp otp_drive 0 PULSE({vdd-0.10625} {vdd-0.09375} {1000p+rising} 35p 35p {965p+falling-rising} 2000p)
Votn otn_drive 0 PULSE({vdd-0.09375} {vdd-0.10625} {1000p+rising} 35p 35p {965p+falling-rising} 2000p)
Vrtp rtp_drive 0 PULSE({vdd-0.0125} {vdd} 1000p 35p 35p 965p 2000p)
Vrtn rtn_drive 0 PULSE({vdd} {vdd-0.0125} 1000p 35p 35p 965p 2000p)
Rotp otp_drive otp 25
Cotp otp 0 1040f
Rotn otn_drive otn 25
Cotn otn 0 1040f
Rrtp rtp_drive rtp 25
Crtp rtp 0 1040f
Rrtn rtn_drive rtn 25
Crtn rtn 0 1040f
Xthermometer otp otn rtp rtn pd_en pd_reset pd_swap 0 lead_thermometer vdetector avdd dvdd 0 sulvane_detector
Clead_thermometer lead_thermometer 0 10f

.if (case < 3)

* binary step with its imbalance against MSB0, with the reference's 15/16 divider in
Vobp obp_drive 0 PULSE({vdd-0.11215} {vdd-0.10040} {1000p+rising} 35p 35p {965p+falling-rising} 2000p)
Vobn obn_drive 0 PULSE({vdd-0.08785} {vdd-0.09960} {1000p+rising} 35p 35p {965p+falling-rising} 2000p)
Vrbp rbp_drive 0 PULSE({vdd-0.0125} {vdd} 1000p 35p 35p 965p 2000p)
Vrbn rbn_drive 0 PULSE({vdd} {vdd-0.0125} 1000p 35p 35p 965p 2000p)
Robp obp_drive obp 25
Cobp obp 0 1040f
Robn obn_drive obn 25
Cobn obn 0 1040f
Rrbp rbp_drive rbp 25
Crbp rbp 0 1040f
Rrbn rbn_drive rbn 25
Crbn rbn 0 1040f
Xbinary obp obn rbp rbn pd_en pd_reset pd_swap binary_select lead_binary vdetector avdd dvdd 0 sulvane_detector
Clead_binary lead_binary 0 10f

.endif

.endif

.control
* Real-cell cases in each polarity
* Keep the 50 ps maximum step: 200 ps moved the first detector's binary flip point by 0.7 ps at the slow corner, 85 C.
save v(xthermometer.outp) v(xthermometer.outn) v(xthermometer.replica_p) v(xthermometer.replica_n)
+ v(xthermometer.xdetector.in_rise) v(xthermometer.xdetector.ref_rise)
+ v(xbinary.outp) v(xbinary.outn) v(xbinary.replica_p) v(xbinary.replica_n)
+ v(xbinary.xdetector.in_rise) v(xbinary.xdetector.ref_rise) v(dvdd)
tran 10p 11.2n 0 50p
wrdata pd_cells_low.txt v(xthermometer.outp)-v(xthermometer.outn) v(xthermometer.replica_p)-v(xthermometer.replica_n)
+ v(xthermometer.xdetector.in_rise) v(xthermometer.xdetector.ref_rise)
+ v(xbinary.outp)-v(xbinary.outn) v(xbinary.replica_p)-v(xbinary.replica_n)
+ v(xbinary.xdetector.in_rise) v(xbinary.xdetector.ref_rise) v(dvdd)
alterparam polarity=1
reset
save v(xthermometer.outp) v(xthermometer.outn) v(xthermometer.replica_p) v(xthermometer.replica_n)
+ v(xthermometer.xdetector.in_rise) v(xthermometer.xdetector.ref_rise)
+ v(xbinary.outp) v(xbinary.outn) v(xbinary.replica_p) v(xbinary.replica_n)
+ v(xbinary.xdetector.in_rise) v(xbinary.xdetector.ref_rise) v(dvdd)
tran 10p 11.2n 0 50p
wrdata pd_cells_high.txt v(xthermometer.outp)-v(xthermometer.outn) v(xthermometer.replica_p)-v(xthermometer.replica_n)
+ v(xthermometer.xdetector.in_rise) v(xthermometer.xdetector.ref_rise)
+ v(xbinary.outp)-v(xbinary.outn) v(xbinary.replica_p)-v(xbinary.replica_n)
+ v(xbinary.xdetector.in_rise) v(xbinary.xdetector.ref_rise) v(dvdd)

* Ideal-step windows: lead (both transitions 3 ps early), lag (3 ps late), then the thermometer detector alone with
* the rising transition 6 ps late and the falling one on time, which must read lag
* Run them at reltol 5e-4: at typical 27 C that cut their CPU time from 6.4 to 5.1 minutes, moved the cycle counts
* by one and the ideal-step flip points by 0.24 ps; the real-cell flip points keep 2e-4.
alterparam windows=1
alterparam case=1
alterparam rising=-3e-12
alterparam falling=-3e-12
reset
option reltol=5e-4
save v(xthermometer.sum_p) v(xthermometer.sum_n) v(lead_thermometer) v(xbinary.sum_p) v(xbinary.sum_n) v(lead_binary)
+ v(xthermometer.in_gate_p) v(xthermometer.in_gate_n) v(xthermometer.in_couple1_p) v(xthermometer.in_couple1_n)
+ v(xthermometer.in_couple2_p) v(xthermometer.in_couple2_n) v(xthermometer.ref_gate_p) v(xthermometer.ref_gate_n)
+ v(xthermometer.tail_bias) v(dvdd)
tran 10p 271.0n 0 50p
wrdata pd_window_lead.txt v(xthermometer.sum_p)-v(xthermometer.sum_n) v(lead_thermometer)
+ v(xbinary.sum_p)-v(xbinary.sum_n) v(lead_binary)
+ (v(xthermometer.in_gate_p)+v(xthermometer.in_gate_n))/2 (v(xthermometer.in_couple1_p)+v(xthermometer.in_couple1_n))/2
+ (v(xthermometer.in_couple2_p)+v(xthermometer.in_couple2_n))/2 (v(xthermometer.ref_gate_p)+v(xthermometer.ref_gate_n))/2
+ v(xthermometer.tail_bias) v(dvdd)

alterparam rising=3e-12
alterparam falling=3e-12
reset
option reltol=5e-4
save v(xthermometer.sum_p) v(xthermometer.sum_n) v(lead_thermometer) v(xbinary.sum_p) v(xbinary.sum_n) v(lead_binary)
+ v(dvdd)
tran 10p 271.0n 0 50p
wrdata pd_window_lag.txt v(xthermometer.sum_p)-v(xthermometer.sum_n) v(lead_thermometer)
+ v(xbinary.sum_p)-v(xbinary.sum_n) v(lead_binary) v(dvdd)

alterparam case=3
alterparam rising=6e-12
alterparam falling=0
reset
option reltol=5e-4
save v(xthermometer.sum_p) v(xthermometer.sum_n) v(lead_thermometer) v(dvdd)
tran 10p 271.0n 0 50p
wrdata pd_window_mixed.txt v(xthermometer.sum_p)-v(xthermometer.sum_n) v(lead_thermometer) v(dvdd)
.endc

.end
