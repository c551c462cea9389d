* Sulvane DAC converting a ramp and a sine

* Use the trapezoidal rule, reltol 1e-3 and KLU, which cut this run's CPU time about threefold against the
* project's gear and 1e-4. This run's figures have not been compared with a gear, 1e-4 run; on the pd bench
* the same settings moved the detector's flip points by up to 0.9 ps, so they are not used where ps count.
.option method=trap reltol=1e-3 klu

.include $ROOT/spice/sulvane_array_nominal.spice
.include $ROOT/spice/sulvane_dac.spice

* Supplies and reference current
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iiref avdd iref dc 125.5u

* Clock through a kit buffer, 30 ps edges
vclock clock_source 0 pulse(0 {dvdd} 0.5n 30p 30p 0.47n 1n)
xclock_driver clk clock_source dvdd 0 sg13g2_buf_8

* Time the front end's falling-edge rank with a kit flip-flop toggling at this corner
xlaunch_clock clock_inverted clk dvdd 0 sg13g2_inv_1
xlaunch_flop launch clock_inverted launch_next dvdd dvdd 0 sg13g2_dfrbpq_1
xlaunch_toggle launch_next launch dvdd 0 sg13g2_inv_1

* Front end in Icarus
aclock [clk launch] [clock_digital launch_digital] clock_bridge
.model clock_bridge adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p
* d_cosim lists a vector's bits from the most significant down
afrontend [launch_digital clock_digital] [d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1] frontend
* d_cosim delays every output by its default 1 ns, one clock period, so the cell data still move with the launch
* flip-flop's edges, one cycle later.
.model frontend d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/dac_stimulus.vvp"]
adata [d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20]
+ [a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20] data_bridge
.model data_bridge dac_bridge out_low=0 out_high={dvdd} t_rise=60p t_fall=60p

* Drive the cell data through kit buffers
xbuffer1 therm1 a1 dvdd 0 sg13g2_buf_2
xbuffer2 therm2 a2 dvdd 0 sg13g2_buf_2
xbuffer3 therm3 a3 dvdd 0 sg13g2_buf_2
xbuffer4 therm4 a4 dvdd 0 sg13g2_buf_2
xbuffer5 therm5 a5 dvdd 0 sg13g2_buf_2
xbuffer6 therm6 a6 dvdd 0 sg13g2_buf_2
xbuffer7 therm7 a7 dvdd 0 sg13g2_buf_2
xbuffer8 therm8 a8 dvdd 0 sg13g2_buf_2
xbuffer9 therm9 a9 dvdd 0 sg13g2_buf_2
xbuffer10 therm10 a10 dvdd 0 sg13g2_buf_2
xbuffer11 therm11 a11 dvdd 0 sg13g2_buf_2
xbuffer12 therm12 a12 dvdd 0 sg13g2_buf_2
xbuffer13 therm13 a13 dvdd 0 sg13g2_buf_2
xbuffer14 therm14 a14 dvdd 0 sg13g2_buf_2
xbuffer15 therm15 a15 dvdd 0 sg13g2_buf_2
xbuffer16 bin0 a16 dvdd 0 sg13g2_buf_2
xbuffer17 bin1 a17 dvdd 0 sg13g2_buf_2
xbuffer18 bin2 a18 dvdd 0 sg13g2_buf_2
xbuffer19 bin3 a19 dvdd 0 sg13g2_buf_2
xbuffer20 ref a20 dvdd 0 sg13g2_buf_2

* Trim codes: 0, then 15 while every cell toggles, then 8 for the ramp and the sine
* Each code changes 0.7 ns after a clk edge, after every group clock's rising edge and before the next.
vtrim_low trim_low 0 pwl(0 0 15.25n 0 15.35n {dvdd} 26.25n {dvdd} 26.35n 0)
vtrim_high trim_high 0 pwl(0 0 15.25n 0 15.35n {dvdd})

* Macro, detector powered down
xdac avdd dvdd 0 clk
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ bin0 bin1 bin2 bin3 ref outp outn iref
+ trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_high
+ trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_high
+ trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_high
+ trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_high
+ trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_high
+ trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_high
+ 0 dvdd 0 pd_lead sulvane_dac

* Board side: 50 ohm to avdd and pad capacitance on each output
rboard_p outp avdd 50
rboard_n outn avdd 50
cpad_p outp 0 300f
cpad_n outn 0 300f

.control
* Restore ngspice's usual trtol of 7, which it lowers to 1 whenever a deck holds XSPICE devices. On a sine-only
* run at typical this cut the CPU time by 38% and moved the SFDR by 0.09 dB against trtol 1.
set xtrtol=7
save v(outp) v(outn) v(clk)
save v(xdac.clock_t1) v(xdac.clock_t2) v(xdac.clock_t3) v(xdac.clock_t4) v(xdac.clock_t5) v(xdac.clock_t6)
+ v(xdac.clock_t7) v(xdac.clock_t8) v(xdac.clock_t9) v(xdac.clock_t10) v(xdac.clock_t11) v(xdac.clock_t12)
+ v(xdac.clock_t13) v(xdac.clock_t14) v(xdac.clock_t15) v(xdac.clock_b) v(xdac.clock_m0)
save v(xdac.xcell_t1.data_delayed) v(xdac.xcell_t2.data_delayed) v(xdac.xcell_t3.data_delayed)
+ v(xdac.xcell_t4.data_delayed) v(xdac.xcell_t5.data_delayed) v(xdac.xcell_t6.data_delayed)
+ v(xdac.xcell_t7.data_delayed) v(xdac.xcell_t8.data_delayed) v(xdac.xcell_t9.data_delayed)
+ v(xdac.xcell_t10.data_delayed) v(xdac.xcell_t11.data_delayed) v(xdac.xcell_t12.data_delayed)
+ v(xdac.xcell_t13.data_delayed) v(xdac.xcell_t14.data_delayed) v(xdac.xcell_t15.data_delayed)
+ v(xdac.xcell_b0.data_delayed) v(xdac.xcell_b1.data_delayed) v(xdac.xcell_b2.data_delayed)
+ v(xdac.xcell_b3.data_delayed) v(xdac.xcell_m0.data_delayed)
save v(xdac.t1_p) v(xdac.t1_n) v(xdac.t2_p) v(xdac.t2_n) v(xdac.t3_p) v(xdac.t3_n) v(xdac.t4_p) v(xdac.t4_n)
+ v(xdac.t5_p) v(xdac.t5_n) v(xdac.t6_p) v(xdac.t6_n) v(xdac.t7_p) v(xdac.t7_n) v(xdac.t8_p) v(xdac.t8_n)
+ v(xdac.t9_p) v(xdac.t9_n) v(xdac.t10_p) v(xdac.t10_n) v(xdac.t11_p) v(xdac.t11_n) v(xdac.t12_p) v(xdac.t12_n)
+ v(xdac.t13_p) v(xdac.t13_n) v(xdac.t14_p) v(xdac.t14_n) v(xdac.t15_p) v(xdac.t15_n) v(xdac.b0_p) v(xdac.b0_n)
+ v(xdac.b1_p) v(xdac.b1_n) v(xdac.b2_p) v(xdac.b2_n) v(xdac.b3_p) v(xdac.b3_n) v(xdac.m0_p) v(xdac.m0_n)
save v(xdac.xarray.t1_common) v(xdac.xarray.t2_common) v(xdac.xarray.t3_common) v(xdac.xarray.t4_common)
+ v(xdac.xarray.t5_common) v(xdac.xarray.t6_common) v(xdac.xarray.t7_common) v(xdac.xarray.t8_common)
+ v(xdac.xarray.t9_common) v(xdac.xarray.t10_common) v(xdac.xarray.t11_common) v(xdac.xarray.t12_common)
+ v(xdac.xarray.t13_common) v(xdac.xarray.t14_common) v(xdac.xarray.t15_common) v(xdac.xarray.b0_common)
+ v(xdac.xarray.b1_common) v(xdac.xarray.b2_common) v(xdac.xarray.b3_common) v(xdac.xarray.m0_common)
* Pause after the toggling cycles and write the group clocks, latch data inputs and driver differences in the
* order that dac_post reads them, so the file holds 27 ns and not the whole run.
stop when time > 27n
tran 20p 365n
wrdata margins.txt
+ v(xdac.clock_t1) v(xdac.clock_t2) v(xdac.clock_t3) v(xdac.clock_t4) v(xdac.clock_t5) v(xdac.clock_t6)
+ v(xdac.clock_t7) v(xdac.clock_t8) v(xdac.clock_t9) v(xdac.clock_t10) v(xdac.clock_t11) v(xdac.clock_t12)
+ v(xdac.clock_t13) v(xdac.clock_t14) v(xdac.clock_t15) v(xdac.clock_b) v(xdac.clock_m0)
+ v(xdac.xcell_t1.data_delayed) v(xdac.xcell_t2.data_delayed) v(xdac.xcell_t3.data_delayed)
+ v(xdac.xcell_t4.data_delayed) v(xdac.xcell_t5.data_delayed) v(xdac.xcell_t6.data_delayed)
+ v(xdac.xcell_t7.data_delayed) v(xdac.xcell_t8.data_delayed) v(xdac.xcell_t9.data_delayed)
+ v(xdac.xcell_t10.data_delayed) v(xdac.xcell_t11.data_delayed) v(xdac.xcell_t12.data_delayed)
+ v(xdac.xcell_t13.data_delayed) v(xdac.xcell_t14.data_delayed) v(xdac.xcell_t15.data_delayed)
+ v(xdac.xcell_b0.data_delayed) v(xdac.xcell_b1.data_delayed) v(xdac.xcell_b2.data_delayed)
+ v(xdac.xcell_b3.data_delayed) v(xdac.xcell_m0.data_delayed)
+ v(xdac.t1_p)-v(xdac.t1_n) v(xdac.t2_p)-v(xdac.t2_n) v(xdac.t3_p)-v(xdac.t3_n) v(xdac.t4_p)-v(xdac.t4_n)
+ v(xdac.t5_p)-v(xdac.t5_n) v(xdac.t6_p)-v(xdac.t6_n) v(xdac.t7_p)-v(xdac.t7_n) v(xdac.t8_p)-v(xdac.t8_n)
+ v(xdac.t9_p)-v(xdac.t9_n) v(xdac.t10_p)-v(xdac.t10_n) v(xdac.t11_p)-v(xdac.t11_n) v(xdac.t12_p)-v(xdac.t12_n)
+ v(xdac.t13_p)-v(xdac.t13_n) v(xdac.t14_p)-v(xdac.t14_n) v(xdac.t15_p)-v(xdac.t15_n) v(xdac.b0_p)-v(xdac.b0_n)
+ v(xdac.b1_p)-v(xdac.b1_n) v(xdac.b2_p)-v(xdac.b2_n) v(xdac.b3_p)-v(xdac.b3_n) v(xdac.m0_p)-v(xdac.m0_n)
* Write the common nodes, cell by cell in the same order
wrdata commons.txt v(xdac.xarray.t1_common) v(xdac.xarray.t2_common) v(xdac.xarray.t3_common) v(xdac.xarray.t4_common)
+ v(xdac.xarray.t5_common) v(xdac.xarray.t6_common) v(xdac.xarray.t7_common) v(xdac.xarray.t8_common)
+ v(xdac.xarray.t9_common) v(xdac.xarray.t10_common) v(xdac.xarray.t11_common) v(xdac.xarray.t12_common)
+ v(xdac.xarray.t13_common) v(xdac.xarray.t14_common) v(xdac.xarray.t15_common) v(xdac.xarray.b0_common)
+ v(xdac.xarray.b1_common) v(xdac.xarray.b2_common) v(xdac.xarray.b3_common) v(xdac.xarray.m0_common)
delete all
resume
wrdata dac.txt v(outp)-v(outn)
wrdata clock.txt v(clk)
* Log the CPU time of the analysis
rusage time
.endc
.end
