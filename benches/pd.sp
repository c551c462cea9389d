Sulvane lead-lag detector against MSB0: lead, lag and mixed skews on ideal steps

* Use gear with reltol 2e-4, abstol 1e-10 and KLU, which took 20% to 30% less CPU time than the project's gear and
* 1e-4 and moved the first detector's ideal-step flip points by at most 0.16 ps (typical 27 C, slow -40 C and 85 C).
.option method=gear reltol=2e-4 abstol=1e-10 klu

* sulvane.pd_bench supplies the corner and the leaf cells ahead of these lines
.include $ROOT/spice/sulvane_detector.spice

* Three ideal-step runs over whole 200-cycle windows: the group 3 ps early (case 1), 3 ps late, and with only its
* rising transition 6 ps late (case 3, thermometer detector alone). The deck switches between them with alterparam
* and reset, which keep a mismatch sample's draws, so each detector meets every case of its own step.
.param case=1 rising=-3e-12 falling=-3e-12

* Cost: 6.2 to 6.9 CPU minutes a point for the three windows (signoff sim of pd at the nine points, eight at once).

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* Ideal-step windows: enable, reset, 100 clock cycles in each polarity, read 25 ns after the window
* Release pd_reset 40.5 ns after pd_en. The detector's start-up (startup_ns, 56 to 135 ns) is longer, so the coupling
* bias is still settling in the first cycles of the window, and the cycle counts include that.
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

* binary step with its imbalance against MSB0, with the reference's 15/16 divider and binary load in
* B's own step is softer than a thermometer step on the same outputs: from 20% to 80% it takes 5% to 16% longer at
* the nine points (real_binary_edge_ratio), 5% to 7% at typical, 27 C. 1130 fF gives this step a 6.7% longer edge.
Vobp obp_drive 0 PULSE({vdd-0.11215} {vdd-0.10040} {1000p+rising} 35p 35p {965p+falling-rising} 2000p)
Vobn obn_drive 0 PULSE({vdd-0.08785} {vdd-0.09960} {1000p+rising} 35p 35p {965p+falling-rising} 2000p)
Vrbp rbp_drive 0 PULSE({vdd-0.0125} {vdd} 1000p 35p 35p 965p 2000p)
Vrbn rbn_drive 0 PULSE({vdd} {vdd-0.0125} 1000p 35p 35p 965p 2000p)
Robp obp_drive obp 25
Cobp obp 0 1130f
Robn obn_drive obn 25
Cobn obn 0 1130f
Rrbp rbp_drive rbp 25
Crbp rbp 0 1040f
Rrbn rbn_drive rbn 25
Crbn rbn 0 1040f
Xbinary obp obn rbp rbn pd_en pd_reset pd_swap binary_select lead_binary vdetector avdd dvdd 0 sulvane_detector
Clead_binary lead_binary 0 10f

.endif

.control
* Ideal-step windows: lead (both transitions 3 ps early), lag (3 ps late), then the thermometer detector alone with
* the rising transition 6 ps late and the falling one on time, which must read lag
* Run them at reltol 5e-4: at typical 27 C that cut their CPU time from 6.4 to 5.1 minutes, moved the cycle counts
* by one and the ideal-step flip points by 0.24 ps.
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
