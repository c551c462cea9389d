* INL of the current-source array, all codes as operating points

.include $ROOT/spice/sulvane_array.spice
.include $ROOT/spice/sulvane_load.spice
.include $ROOT/build/xschem/sulvane_bias.spice

* supplies and reference
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvss vss 0 0
Iref avdd iref 125.5u
Vpd_en pd_en 0 0

* bias
Xbias iref vsource vcascode vstarve_n vstarve_p vdetector pd_en avdd dvdd vss sulvane_bias

* code, swept by the dc analysis
Vcode code 0 0

* driver levels against code
* Each level moves linearly between whole codes, so at a whole code it sits exactly at a rail.
.func thermometer(c, k) {min(max(c-16*k+1, 0), 1)}
.func bit(n, weight) {floor(n/weight)-2*floor(n/(2*weight))}
.func binary(c, weight) {bit(floor(c+1e-6), weight)+(c-floor(c+1e-6))*(bit(floor(c+1e-6)+1, weight)-bit(floor(c+1e-6), weight))}

* thermometer drivers from the upper nibble
Bt1_n t1_n_drive 0 V={dvdd}*thermometer(v(code), 1)
Bt1_p t1_p_drive 0 V={dvdd}*(1-thermometer(v(code), 1))
Bt2_n t2_n_drive 0 V={dvdd}*thermometer(v(code), 2)
Bt2_p t2_p_drive 0 V={dvdd}*(1-thermometer(v(code), 2))
Bt3_n t3_n_drive 0 V={dvdd}*thermometer(v(code), 3)
Bt3_p t3_p_drive 0 V={dvdd}*(1-thermometer(v(code), 3))
Bt4_n t4_n_drive 0 V={dvdd}*thermometer(v(code), 4)
Bt4_p t4_p_drive 0 V={dvdd}*(1-thermometer(v(code), 4))
Bt5_n t5_n_drive 0 V={dvdd}*thermometer(v(code), 5)
Bt5_p t5_p_drive 0 V={dvdd}*(1-thermometer(v(code), 5))
Bt6_n t6_n_drive 0 V={dvdd}*thermometer(v(code), 6)
Bt6_p t6_p_drive 0 V={dvdd}*(1-thermometer(v(code), 6))
Bt7_n t7_n_drive 0 V={dvdd}*thermometer(v(code), 7)
Bt7_p t7_p_drive 0 V={dvdd}*(1-thermometer(v(code), 7))
Bt8_n t8_n_drive 0 V={dvdd}*thermometer(v(code), 8)
Bt8_p t8_p_drive 0 V={dvdd}*(1-thermometer(v(code), 8))
Bt9_n t9_n_drive 0 V={dvdd}*thermometer(v(code), 9)
Bt9_p t9_p_drive 0 V={dvdd}*(1-thermometer(v(code), 9))
Bt10_n t10_n_drive 0 V={dvdd}*thermometer(v(code), 10)
Bt10_p t10_p_drive 0 V={dvdd}*(1-thermometer(v(code), 10))
Bt11_n t11_n_drive 0 V={dvdd}*thermometer(v(code), 11)
Bt11_p t11_p_drive 0 V={dvdd}*(1-thermometer(v(code), 11))
Bt12_n t12_n_drive 0 V={dvdd}*thermometer(v(code), 12)
Bt12_p t12_p_drive 0 V={dvdd}*(1-thermometer(v(code), 12))
Bt13_n t13_n_drive 0 V={dvdd}*thermometer(v(code), 13)
Bt13_p t13_p_drive 0 V={dvdd}*(1-thermometer(v(code), 13))
Bt14_n t14_n_drive 0 V={dvdd}*thermometer(v(code), 14)
Bt14_p t14_p_drive 0 V={dvdd}*(1-thermometer(v(code), 14))
Bt15_n t15_n_drive 0 V={dvdd}*thermometer(v(code), 15)
Bt15_p t15_p_drive 0 V={dvdd}*(1-thermometer(v(code), 15))

* binary drivers from the lower nibble
Bb0_n b0_n_drive 0 V={dvdd}*binary(v(code), 1)
Bb0_p b0_p_drive 0 V={dvdd}*(1-binary(v(code), 1))
Bb1_n b1_n_drive 0 V={dvdd}*binary(v(code), 2)
Bb1_p b1_p_drive 0 V={dvdd}*(1-binary(v(code), 2))
Bb2_n b2_n_drive 0 V={dvdd}*binary(v(code), 4)
Bb2_p b2_p_drive 0 V={dvdd}*(1-binary(v(code), 4))
Bb3_n b3_n_drive 0 V={dvdd}*binary(v(code), 8)
Bb3_p b3_p_drive 0 V={dvdd}*(1-binary(v(code), 8))

* MSB0 held on replica_p
Vm0_p m0_p_drive 0 {dvdd}
Vm0_n m0_n_drive 0 0

* driver output resistance
Rt1_p t1_p_drive t1_p 100
Rt1_n t1_n_drive t1_n 100
Rt2_p t2_p_drive t2_p 100
Rt2_n t2_n_drive t2_n 100
Rt3_p t3_p_drive t3_p 100
Rt3_n t3_n_drive t3_n 100
Rt4_p t4_p_drive t4_p 100
Rt4_n t4_n_drive t4_n 100
Rt5_p t5_p_drive t5_p 100
Rt5_n t5_n_drive t5_n 100
Rt6_p t6_p_drive t6_p 100
Rt6_n t6_n_drive t6_n 100
Rt7_p t7_p_drive t7_p 100
Rt7_n t7_n_drive t7_n 100
Rt8_p t8_p_drive t8_p 100
Rt8_n t8_n_drive t8_n 100
Rt9_p t9_p_drive t9_p 100
Rt9_n t9_n_drive t9_n 100
Rt10_p t10_p_drive t10_p 100
Rt10_n t10_n_drive t10_n 100
Rt11_p t11_p_drive t11_p 100
Rt11_n t11_n_drive t11_n 100
Rt12_p t12_p_drive t12_p 100
Rt12_n t12_n_drive t12_n 100
Rt13_p t13_p_drive t13_p 100
Rt13_n t13_n_drive t13_n 100
Rt14_p t14_p_drive t14_p 100
Rt14_n t14_n_drive t14_n 100
Rt15_p t15_p_drive t15_p 100
Rt15_n t15_n_drive t15_n 100
Rb0_p b0_p_drive b0_p 100
Rb0_n b0_n_drive b0_n 100
Rb1_p b1_p_drive b1_p 100
Rb1_n b1_n_drive b1_n 100
Rb2_p b2_p_drive b2_p 100
Rb2_n b2_n_drive b2_n 100
Rb3_p b3_p_drive b3_p 100
Rb3_n b3_n_drive b3_n 100
Rm0_p m0_p_drive m0_p 100
Rm0_n m0_n_drive m0_n 100

* array and on-chip loads
Xarray outp outn replica_p replica_n
+ t1_p t1_n t2_p t2_n t3_p t3_n t4_p t4_n t5_p t5_n t6_p t6_n t7_p t7_n t8_p t8_n t9_p t9_n t10_p
+ t10_n t11_p t11_n t12_p t12_n t13_p t13_n t14_p t14_n t15_p t15_n b0_p b0_n b1_p b1_n b2_p b2_n
+ b3_p b3_n m0_p m0_n vsource vcascode vss sulvane_array
Xload outp outn replica_p replica_n avdd vss sulvane_load

* board terminations and pads
Rboard_p outp avdd 50
Rboard_n outn avdd 50
Cpad_p outp vss 300f
Cpad_n outn vss 300f

* KLU cuts the run time by a third
.option klu

* sweep in half codes
* The half codes leave the flipping cells half on, so Newton never meets a whole cell switching in one step.
* A whole-code sweep falls back to gmin stepping at most codes and takes minutes.
.dc Vcode 0 255 0.5

.control
save v(outp) v(outn)
run

* keep the whole codes
let out = v(outp)-v(outn)
setplot new
let code = vector(256)
let difference = vector(256)
let index = 0
while index < 256
  let difference[index] = dc1.out[2*index]
  let index = index + 1
end
setscale code

* write the transfer for the endpoint fit
wrdata inl.txt difference

* rough endpoint fit
let lsb = (difference[255]-difference[0])/255
let error = abs(difference-difference[0]-lsb*code)/lsb
let worst = vecmax(error)
let span_mv = (difference[255]-difference[0])*1e3
echo "endpoint fit: worst $&worst LSB, differential span $&span_mv mV"
.endc

.end
