* Sulvane power with the gate-level front end

* Use the trapezoidal rule, reltol 1e-3 and KLU, which cut this run's CPU time about threefold against the
* project's gear and 1e-4. This run's figures have not been compared with a gear, 1e-4 run; on the pd bench
* the same settings moved the detector's flip points by up to 0.9 ps, so they are not used where ps count.
.option method=trap reltol=1e-3 klu

.include $ROOT/spice/sulvane_array_nominal.spice
.include $ROOT/spice/sulvane_dac.spice
.include $ROOT/build/gates/sulvane_frontend.spice

* Supplies of the macro and front end, and of the bench's own data drivers
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vbench bench 0 {dvdd}
iiref avdd iref dc 125.5u

* Clock from a 50 ohm source with 30 ps edges
* The kit buffer that drives clk sits on the measured dvdd, so the macro's clock input and the front end's clock
* pins (41 flip-flops, and 20 inverters that clock its falling-edge rank) are counted with the rest.
vclock clock_source 0 pulse(0 {dvdd} 0.5n 30p 30p 0.47n 1n)
rclock_source clock_source clock_pad 50
xclock_driver clk clock_pad dvdd 0 sg13g2_buf_8

* Codes from Icarus through kit buffers
aclock [clk] [clock_digital] clock_bridge
.model clock_bridge adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p
* d_cosim lists a vector's bits from the most significant down
astimulus [clock_digital] [s8 s7 s6 s5 s4 s3 s2 s1 s0] stimulus
.model stimulus d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/power_stimulus.vvp"]
abridge [s0 s1 s2 s3 s4 s5 s6 s7 s8] [a0 a1 a2 a3 a4 a5 a6 a7 a8] data_bridge
.model data_bridge dac_bridge out_low=0 out_high={dvdd} t_rise=60p t_fall=60p
xbuffer0 data0 a0 bench 0 sg13g2_buf_1
xbuffer1 data1 a1 bench 0 sg13g2_buf_1
xbuffer2 data2 a2 bench 0 sg13g2_buf_1
xbuffer3 data3 a3 bench 0 sg13g2_buf_1
xbuffer4 data4 a4 bench 0 sg13g2_buf_1
xbuffer5 data5 a5 bench 0 sg13g2_buf_1
xbuffer6 data6 a6 bench 0 sg13g2_buf_1
xbuffer7 data7 a7 bench 0 sg13g2_buf_1
xbuffer8 rst_n a8 bench 0 sg13g2_buf_1

* Front end on the kit's cells
xfrontend clk rst_n data0 data1 data2 data3 data4 data5 data6 data7 0 0 0 0 0 0
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ bin0 bin1 bin2 bin3 ref dvdd 0 sulvane_frontend

* Macro, every trim code at 8, detector powered down
xdac avdd dvdd 0 clk
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ bin0 bin1 bin2 bin3 ref outp outn iref
+ 0 0 0 dvdd 0 0 0 dvdd 0 0 0 dvdd 0 0 0 dvdd 0 0 0 dvdd 0 0 0 dvdd 0 0 0 dvdd 0 0 0 dvdd
+ 0 0 0 dvdd 0 0 0 dvdd 0 0 0 dvdd 0 0 0 dvdd 0 0 0 dvdd 0 0 0 dvdd 0 0 0 dvdd 0 0 0 dvdd
+ 0 0 0 dvdd
+ 0 dvdd 0 0 pd_lead sulvane_dac

* Board side: 50 ohm to avdd and pad capacitance on each output
rboard_p outp avdd 50
rboard_n outn avdd 50
cpad_p outp 0 300f
cpad_n outn 0 300f

.control
* Restore ngspice's usual trtol of 7, which it lowers to 1 whenever a deck holds XSPICE devices
set xtrtol=7
save v(clk) v(avdd) v(dvdd) i(vavdd) i(vdvdd) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(therm15) v(bin0) v(bin1) v(bin2) v(bin3)
tran 20p 40n
meas tran avdd_current avg i(vavdd) from=10n to=40n
meas tran dvdd_current avg i(vdvdd) from=10n to=40n
let avdd_mw = -avdd_current * v(avdd)[0] * 1e3
let dvdd_mw = -dvdd_current * v(dvdd)[0] * 1e3
let total_mw = avdd_mw + dvdd_mw
echo "avdd_mw = $&avdd_mw"
echo "dvdd_mw = $&dvdd_mw"
echo "power_mw = $&total_mw"
wrdata power_clock.txt v(clk)
wrdata power_cells.txt v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(therm15) v(bin0) v(bin1) v(bin2) v(bin3)
.endc
.end
