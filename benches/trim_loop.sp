* Sulvane trim loop: one thermometer cell against MSB0 with the detector and the search

* Use the trapezoidal rule, reltol 1e-3 and KLU, which cut this run's CPU time about threefold against the
* project's gear and 1e-4. This run's figures have not been compared with a gear, 1e-4 run; on the pd bench
* the same settings moved the detector's flip points by up to 0.9 ps, so they are not used where ps count.
.option method=trap reltol=1e-3 klu

.include $ROOT/spice/sulvane_cell.spice
.include $ROOT/spice/sulvane_array_nominal.spice
.include $ROOT/spice/sulvane_load.spice
.include $ROOT/spice/sulvane_detector.spice

* Supplies and reference current
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iiref avdd iref dc 125.5u
xbias iref vsource vcascode vstarve_n vstarve_p vdetector pd_en avdd dvdd 0 sulvane_bias

* Square a 1 GHz sine in a kit buffer, as a clock receiver would, then drive clk with a larger one
* A pulse source's four corners a cycle each restart ngspice's time step. On the dac bench's sine part the sine
* source cut the CPU time by 21% and moved the SFDR by 0.25 dB (typical, 2026-12-21); a sine straight into the
* driver, without the receiver, cost 0.6 dB. At the fast corner the SFDR fell 1.2 dB, but with a 5 ps largest step
* both clocks gave the same figure, so that is the time step's error (doc/failures.rst).
vclock clock_sine 0 sin({dvdd/2} {dvdd/2} 1g 0.265n 0 -90)
xclock_receiver clock_source clock_sine dvdd 0 sg13g2_buf_2
xclock_driver clk clock_source dvdd 0 sg13g2_buf_8

* Drive an unrelated cal_clk through a kit buffer
* cal_clk runs at 200 MHz, twice the product's rate, so each of the logic's holds (start-up, reset, read) takes half
* its product time. With 60-cycle windows this cut the run from about 56 to 21 to 28 CPU minutes at typical, with
* the same five decisions. The holds must still cover the detector's start-up and its readout, which the pd bench measures.
vcal_clock cal_clock_source 0 pulse(0 {dvdd} 3.3n 100p 100p 2.4n 5n)
xcal_clock_driver cal_clk cal_clock_source dvdd 0 sg13g2_buf_2

* Clock branch and leaves as in the macro; three leaves are the branch's other loads
xclock_branch tree clk dvdd 0 sg13g2_inv_16
xwire_tree tree 0 cparasitic C=30f
xclock_leaf_t1 leaf_t1 tree dvdd 0 sg13g2_inv_4
xclock_leaf_m0 leaf_m0 tree dvdd 0 sg13g2_inv_4
xclock_leaf_other1 leaf_other1 tree dvdd 0 sg13g2_inv_4
xclock_leaf_other2 leaf_other2 tree dvdd 0 sg13g2_inv_4
xclock_leaf_other3 leaf_other3 tree dvdd 0 sg13g2_inv_4

* Time the front end's falling-edge rank with a kit flip-flop toggling at this corner
xlaunch_clock clock_inverted clk dvdd 0 sg13g2_inv_1
xlaunch_flop launch clock_inverted launch_next dvdd dvdd 0 sg13g2_dfrbpq_1
xlaunch_toggle launch_next launch dvdd 0 sg13g2_inv_1

* Logic in Icarus
abridge_in [clk cal_clk pd_lead launch] [clock_digital cal_clock_digital lead_digital launch_digital] input_bridge
.model input_bridge adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p
* d_cosim lists a vector's bits from the most significant down
alogic [launch_digital lead_digital cal_clock_digital clock_digital]
+ [d31 d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12
+ d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] logic
* d_cosim delays every output by its default 1 ns, one clock period, so the cell data still move with the launch
* flip-flop's edges. Its 1 ps floor made the Icarus shim report time reversals, which void the run.
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/trim_loop_logic.vvp"]
abridge_out [d0 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31]
+ [a_therm1 a_ref a_t0 a_t1 a_t2 a_t3 a_m0 a_m1 a_m2 a_m3 a_pd_en a_pd_reset a_pd_swap cal_done] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={dvdd} t_rise=60p t_fall=60p

* Drive the cells and detector controls through kit buffers, and the static trim pins through 1 kohm
rtrim_t0 a_t0 trim_t1_0 1k
rtrim_t1 a_t1 trim_t1_1 1k
rtrim_t2 a_t2 trim_t1_2 1k
rtrim_t3 a_t3 trim_t1_3 1k
rtrim_m0 a_m0 trim_m0_0 1k
rtrim_m1 a_m1 trim_m0_1 1k
rtrim_m2 a_m2 trim_m0_2 1k
rtrim_m3 a_m3 trim_m0_3 1k
xbuffer_therm1 therm1 a_therm1 dvdd 0 sg13g2_buf_2
xbuffer_ref ref a_ref dvdd 0 sg13g2_buf_2
xbuffer_pd_en pd_en a_pd_en dvdd 0 sg13g2_buf_1
xbuffer_pd_reset pd_reset a_pd_reset dvdd 0 sg13g2_buf_1
xbuffer_pd_swap pd_swap a_pd_swap dvdd 0 sg13g2_buf_1

* Cell under test and MSB0
* The extra 2 fF on T1's leaf stands for a wiring imbalance of about two delay-buffer steps.
xextra_t1 leaf_t1 0 cparasitic C=2f
xdelay_t1 leaf_t1 clock_t1 trim_t1_0 trim_t1_1 trim_t1_2 trim_t1_3 vstarve_n vstarve_p dvdd 0 sulvane_delay
xdelay_m0 leaf_m0 clock_m0 trim_m0_0 trim_m0_1 trim_m0_2 trim_m0_3 vstarve_n vstarve_p dvdd 0 sulvane_delay
xcell_t1 therm1 clock_t1 t1_p t1_n dvdd 0 sulvane_cell
xdummy_t1 clock_t1 dvdd 0 sulvane_clock_dummy
xdummy_m0 clock_m0 dvdd 0 sulvane_clock_dummy
xcell_m0 ref clock_m0 m0_p m0_n dvdd 0 sulvane_cell

* Array with the other cells held as the calibration pattern holds them: T2 to T8 on, T9 to T15 off, B at 0111
xarray outp outn replica_p replica_n
+ t1_p t1_n 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0
+ 0 dvdd 0 dvdd 0 dvdd dvdd 0 m0_p m0_n vsource vcascode 0 sulvane_array

* Terminations, replica load, board side
xload outp outn replica_p replica_n avdd 0 sulvane_load
rboard_p outp avdd 50
rboard_n outn avdd 50
cpad_p outp 0 300f
cpad_n outn 0 300f

* Detector, with its reference at the full step for a thermometer cell
rbinary pd_binary 0 1k
xdetector outp outn replica_p replica_n pd_en pd_reset pd_swap pd_binary pd_lead vdetector avdd dvdd 0 sulvane_detector

* Raise trtol for the A devices from 1 to 5; d_cosim alone makes ngspice drop it from its default of 7 to 1.
* At tt that took 58 % of the iterations, read the same five decisions with the detector's sums within 0.2 mV
* and moved the residual by 0.004 ps, though single transitions scatter by 0.15 ps against 0.03 ps at 1.
* Stop 35 ns after cal_done, which leaves the post script 15 ns of toggling after its settle. A loop that never
* ends runs to 1 us and fails in the post script.
.control
save v(outp) v(outn) v(replica_p) v(replica_n) v(cal_done)
set xtrtol=5
stop when v(cal_done) > 0.6
tran 50p 1000n
let finish = time[length(time) - 1] + 35n
delete all
stop when time > $&finish
resume
wrdata trim_loop.txt v(outp)-v(outn) v(replica_p)-v(replica_n) v(cal_done)
rusage time
.endc
.end
