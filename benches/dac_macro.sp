* Sulvane DAC macro in the dac bench

* Use the trapezoidal rule, reltol 1e-3 and KLU, which cut this run's CPU time about threefold against the
* project's gear and 1e-4. This run's figures have not been compared with a gear, 1e-4 run; on the pd bench
* the same settings moved the detector's flip points by up to 0.9 ps, so they are not used where ps count.
.option method=trap reltol=1e-3 klu

.include $ROOT/spice/sulvane_dac.spice

* Supplies and reference current
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iiref avdd iref dc 125.5u

* Square a 1 GHz sine in a kit buffer, as a clock receiver would, then drive clk with a larger one
* A pulse source's four corners a cycle each restart ngspice's time step. On the dac bench's sine part the sine
* source cut the CPU time by 21% and moved the SFDR by 0.25 dB (typical, 2026-12-21); a sine straight into the
* driver, without the receiver, cost 0.6 dB. At the fast corner the SFDR fell 1.2 dB, but with a 5 ps largest step
* both clocks gave the same figure, so that is the time step's error (doc/failures.rst).
vclock clock_sine 0 sin({dvdd/2} {dvdd/2} 1g 0.265n 0 -90)
xclock_receiver clock_source clock_sine dvdd 0 sg13g2_buf_2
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
.model frontend d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/dac_$PART.vvp"]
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

* Macro, detector powered down
* The bench ties each trim pin to trim_high where its group's code sets the bit, and to trim_low where not
xdac avdd dvdd 0 clk
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ bin0 bin1 bin2 bin3 ref outp outn iref
$TRIM_PINS
+ 0 dvdd 0 0 pd_lead sulvane_dac

* Board side: 50 ohm to avdd and pad capacitance on each output
rboard_p outp avdd 50
rboard_n outn avdd 50
cpad_p outp 0 300f
cpad_n outn 0 300f
