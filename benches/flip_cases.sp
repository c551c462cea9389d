* Sulvane real-cell flip-point cases

* Shunt every node with 1 Tohm
* Workaround: in typical mismatch sample 4 the operating point failed gmin stepping, source stepping and the
* transient start. With the shunt, source stepping converges. It changed sample 1's flip points by 0.001 ps, and it
* draws 1 pA at 1 V, under 0.1 mV over a 200 ns window on each 2.5 pF integrator node.
.option rshunt=1e12

* Start every coupling at its settled charge
* In the product the couplings have carried the 50% duty step for 30 ns or more when a window starts. A first run
* of 3.7 ns samples each coupling's differential voltage in three quiet half-periods (1.6, 2.6 and 3.6 ns), which
* approach the settled swing geometrically. Aitken's extrapolation gives the swing and the samples' ratio the time
* constant. The coupling is linear, so the second run starts each node offset by the first run's shortfall at
* 1.6 ns, scaled back to 0 ns. The couplings between gain stages follow a limiting stage, so they do not settle
* geometrically, and scaling back amplified their error into kicks of 0.2 V that held the chains still at the fast
* corner. They settle within about 3 ns, so each starts at its own value at 2.9 ns, the quiet end of a half-period in
* the phase that t = 0 has. Keep the couplings listed here, in the .ic lines and in the control block in step with
* the detector's own (tests/test_flip_cases.py).
.param settled=0
.param ic_thermometer_in_gate_p=0 ic_thermometer_in_gate_n=0 ic_thermometer_ref_gate_p=0 ic_thermometer_ref_gate_n=0
.param ic_binary_in_gate_p=0 ic_binary_in_gate_n=0 ic_binary_ref_gate_p=0 ic_binary_ref_gate_n=0
.param ic_thermometer_in_couple1_p=0 ic_thermometer_in_couple1_n=0 ic_thermometer_ref_couple1_p=0 ic_thermometer_ref_couple1_n=0
.param ic_thermometer_in_couple2_p=0 ic_thermometer_in_couple2_n=0 ic_thermometer_ref_couple2_p=0 ic_thermometer_ref_couple2_n=0
.param ic_binary_in_couple1_p=0 ic_binary_in_couple1_n=0 ic_binary_ref_couple1_p=0 ic_binary_ref_couple1_n=0
.param ic_binary_in_couple2_p=0 ic_binary_in_couple2_n=0 ic_binary_ref_couple2_p=0 ic_binary_ref_couple2_n=0

* Start every slave latch high
* Otherwise the operating point can leave a latch in another or a metastable state in each run. The data's first
* low then moves every output at about 1 ns.
.ic v(xthermometer.xcell_group.xlatch.slave)={dvdd} v(xthermometer.xcell_group.xlatch.slave_b)=0
.ic v(xthermometer.xcell_m0.xlatch.slave)={dvdd} v(xthermometer.xcell_m0.xlatch.slave_b)=0
.ic v(xbinary.xcell_b0.xlatch.slave)={dvdd} v(xbinary.xcell_b0.xlatch.slave_b)=0
.ic v(xbinary.xcell_b1.xlatch.slave)={dvdd} v(xbinary.xcell_b1.xlatch.slave_b)=0
.ic v(xbinary.xcell_b2.xlatch.slave)={dvdd} v(xbinary.xcell_b2.xlatch.slave_b)=0
.ic v(xbinary.xcell_b3.xlatch.slave)={dvdd} v(xbinary.xcell_b3.xlatch.slave_b)=0
.ic v(xbinary.xcell_m0.xlatch.slave)={dvdd} v(xbinary.xcell_m0.xlatch.slave_b)=0

.if (settled == 1)
.ic v(xthermometer.xdetector.in_gate_p)={ic_thermometer_in_gate_p}
.ic v(xthermometer.xdetector.in_gate_n)={ic_thermometer_in_gate_n}
.ic v(xthermometer.xdetector.ref_gate_p)={ic_thermometer_ref_gate_p}
.ic v(xthermometer.xdetector.ref_gate_n)={ic_thermometer_ref_gate_n}
.ic v(xbinary.xdetector.in_gate_p)={ic_binary_in_gate_p}
.ic v(xbinary.xdetector.in_gate_n)={ic_binary_in_gate_n}
.ic v(xbinary.xdetector.ref_gate_p)={ic_binary_ref_gate_p}
.ic v(xbinary.xdetector.ref_gate_n)={ic_binary_ref_gate_n}
.ic v(xthermometer.xdetector.in_couple1_p)={ic_thermometer_in_couple1_p}
.ic v(xthermometer.xdetector.in_couple1_n)={ic_thermometer_in_couple1_n}
.ic v(xthermometer.xdetector.ref_couple1_p)={ic_thermometer_ref_couple1_p}
.ic v(xthermometer.xdetector.ref_couple1_n)={ic_thermometer_ref_couple1_n}
.ic v(xthermometer.xdetector.in_couple2_p)={ic_thermometer_in_couple2_p}
.ic v(xthermometer.xdetector.in_couple2_n)={ic_thermometer_in_couple2_n}
.ic v(xthermometer.xdetector.ref_couple2_p)={ic_thermometer_ref_couple2_p}
.ic v(xthermometer.xdetector.ref_couple2_n)={ic_thermometer_ref_couple2_n}
.ic v(xbinary.xdetector.in_couple1_p)={ic_binary_in_couple1_p}
.ic v(xbinary.xdetector.in_couple1_n)={ic_binary_in_couple1_n}
.ic v(xbinary.xdetector.ref_couple1_p)={ic_binary_ref_couple1_p}
.ic v(xbinary.xdetector.ref_couple1_n)={ic_binary_ref_couple1_n}
.ic v(xbinary.xdetector.in_couple2_p)={ic_binary_in_couple2_p}
.ic v(xbinary.xdetector.in_couple2_n)={ic_binary_in_couple2_n}
.ic v(xbinary.xdetector.ref_couple2_p)={ic_binary_ref_couple2_p}
.ic v(xbinary.xdetector.ref_couple2_n)={ic_binary_ref_couple2_n}
.endif

* Cases
* Each case holds a timing group and MSB0 with their clock leaves, delay buffers at code 8, cells, the array,
* sulvane_load, the board's 50 ohm to avdd and 300 fF per output, and its own bias and detector. The detector is
* enabled from the operating point and its integrator is held in reset. A group's flip point is the skew (its
* output's switching time less MSB0's at the replica) at which the rising edges of in_rise and ref_rise coincide.
* The including deck supplies avdd, dvdd and the leaf cells.

* thermometer cell T1 against MSB0, T2 to T8 on, T9 to T15 off, B at 0111
.subckt thermometer_case clock_source data_source pd_en pd_reset pd_swap pd_binary avdd dvdd vss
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
xdetector outp outn replica_p replica_n pd_en pd_reset pd_swap pd_binary lead vdetector avdd dvdd vss
+ sulvane_detector
clead lead vss 10f
.ends thermometer_case

* binary group's four cells on one delay buffer against MSB0, T1 to T8 on, T9 to T15 off
.subckt binary_case clock_source data_source pd_en pd_reset pd_swap pd_binary avdd dvdd vss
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
xdetector outp outn replica_p replica_n pd_en pd_reset pd_swap pd_binary lead vdetector avdd dvdd vss
+ sulvane_detector
clead lead vss 10f
.ends binary_case

* 1 GHz clock; data toggling every cycle, launched 0.65 ns after each rising edge as the falling-edge rank does
* pd_swap rises at 4.65 ns. The exchange takes effect 0.35 ns to 0.65 ns later over the corners, while both slicers
* sit high after the rising transition at 4 ns, so it adds no rising edge of its own. The detector times the rising
* transitions at 2 ns and 4 ns with pd_swap low and the falling ones at 5 ns and 7 ns with it high.
vclock clock_source 0 pulse(0 {dvdd} 0.5n 30p 30p 0.47n 1n)
vdata data_source 0 pulse(0 {dvdd} 1.15n 40p 40p 0.96n 2n)
vswap swap_drive 0 pwl(0 0 4.65n 0 4.7n {dvdd})
rswap swap_drive pd_swap 1k
xthermometer clock_source data_source dvdd dvdd pd_swap 0 avdd dvdd 0 thermometer_case
xbinary clock_source data_source dvdd dvdd pd_swap dvdd avdd dvdd 0 binary_case

.control
* Find each coupling's settled charge
set couplings = ( gate )
set stage_couplings = ( couple1 couple2 )
save v(xthermometer.xdetector.in_gate_p) v(xthermometer.xdetector.in_gate_n)
+ v(xthermometer.xdetector.ref_gate_p) v(xthermometer.xdetector.ref_gate_n)
+ v(xbinary.xdetector.in_gate_p) v(xbinary.xdetector.in_gate_n)
+ v(xbinary.xdetector.ref_gate_p) v(xbinary.xdetector.ref_gate_n)
+ v(xthermometer.xdetector.in_couple1_p) v(xthermometer.xdetector.in_couple1_n) v(xthermometer.xdetector.ref_couple1_p) v(xthermometer.xdetector.ref_couple1_n)
+ v(xthermometer.xdetector.in_couple2_p) v(xthermometer.xdetector.in_couple2_n) v(xthermometer.xdetector.ref_couple2_p) v(xthermometer.xdetector.ref_couple2_n)
+ v(xbinary.xdetector.in_couple1_p) v(xbinary.xdetector.in_couple1_n) v(xbinary.xdetector.ref_couple1_p) v(xbinary.xdetector.ref_couple1_n)
+ v(xbinary.xdetector.in_couple2_p) v(xbinary.xdetector.in_couple2_n) v(xbinary.xdetector.ref_couple2_p) v(xbinary.xdetector.ref_couple2_n)
tran 10p 3.7n 0 50p
foreach case thermometer binary
  foreach chain in ref
    foreach coupling $couplings
      let positive = v(x{$case}.xdetector.{$chain}_{$coupling}_p)
      let negative = v(x{$case}.xdetector.{$chain}_{$coupling}_n)
      let voltage = positive - negative
      meas tran rest_p find positive at=0
      meas tran rest_n find negative at=0
      meas tran first find voltage at=1.6n
      meas tran second find voltage at=2.6n
      meas tran third find voltage at=3.6n
      let rest = rest_p - rest_n
      let y1 = rest - first
      let y2 = second - rest
      let y3 = rest - third
      let swing = (y1 * y3 - y2 * y2) / (y1 + y3 - 2 * y2)
      let ratio = (y2 - y3) / (y2 - y1)
      let start = (y1 - swing) / ratio ^ 1.6
      let start_p = rest_p + start / 2
      let start_n = rest_n - start / 2
      set value_p = "$&start_p"
      set value_n = "$&start_n"
      echo "settle {$case} {$chain}_{$coupling}: swing $&swing V, ratio $&ratio a ns, start $value_p $value_n"
      alterparam ic_{$case}_{$chain}_{$coupling}_p = $value_p
      alterparam ic_{$case}_{$chain}_{$coupling}_n = $value_n
    end
    foreach coupling $stage_couplings
      let positive = v(x{$case}.xdetector.{$chain}_{$coupling}_p)
      let negative = v(x{$case}.xdetector.{$chain}_{$coupling}_n)
      meas tran late_p find positive at=2.9n
      meas tran late_n find negative at=2.9n
      set value_p = "$&late_p"
      set value_n = "$&late_n"
      echo "settle {$case} {$chain}_{$coupling}: start $value_p $value_n"
      alterparam ic_{$case}_{$chain}_{$coupling}_p = $value_p
      alterparam ic_{$case}_{$chain}_{$coupling}_n = $value_n
    end
  end
end

* Time both transitions from the settled start, for sulvane.flip_points
* Keep the 50 ps maximum step: 200 ps moved the first detector's binary flip point by 0.7 ps at the slow corner, 85 C.
alterparam settled = 1
reset
save v(xthermometer.outp) v(xthermometer.outn) v(xthermometer.replica_p) v(xthermometer.replica_n)
+ v(xthermometer.xdetector.in_rise) v(xthermometer.xdetector.ref_rise)
+ v(xbinary.outp) v(xbinary.outn) v(xbinary.replica_p) v(xbinary.replica_n)
+ v(xbinary.xdetector.in_rise) v(xbinary.xdetector.ref_rise) v(pd_swap)
+ v(xthermometer.xdetector.in_gate_p) v(xthermometer.xdetector.in_gate_n)
+ v(xbinary.xdetector.in_gate_p) v(xbinary.xdetector.in_gate_n)
tran 10p 9.0n 0 50p
wrdata flip_cells.txt v(xthermometer.outp)-v(xthermometer.outn) v(xthermometer.replica_p)-v(xthermometer.replica_n)
+ v(xthermometer.xdetector.in_rise) v(xthermometer.xdetector.ref_rise)
+ v(xbinary.outp)-v(xbinary.outn) v(xbinary.replica_p)-v(xbinary.replica_n)
+ v(xbinary.xdetector.in_rise) v(xbinary.xdetector.ref_rise) v(pd_swap)
+ v(xthermometer.xdetector.in_gate_p)-v(xthermometer.xdetector.in_gate_n)
+ v(xbinary.xdetector.in_gate_p)-v(xbinary.xdetector.in_gate_n)
.endc
