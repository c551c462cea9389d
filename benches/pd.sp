Sulvane lead-lag detector against MSB0: flip points from real cells, lead, lag and mixed skews

* Use gear with reltol 2e-4, abstol 1e-10 and KLU, which took 20% to 30% less CPU time than the project's gear and
* 1e-4 and moved the first detector's ideal-step flip points by at most 0.16 ps (typical 27 C, slow -40 C and 85 C).
.option method=gear reltol=2e-4 abstol=1e-10 klu

.include $ROOT/spice/sulvane_cell.spice
.include $ROOT/spice/sulvane_array_nominal.spice
.include $ROOT/spice/sulvane_load.spice

* The real-cell cases (windows = 0) run first, from the control block of benches/flip_cases.sp, then the
* ideal-step cases over whole 200-cycle windows (windows = 1). The decks switch between them with alterparam and
* reset, which keep a mismatch sample's draws, so both polarities of a real-cell case use the same detector and
* neither kind of run carries the other's devices.
.param windows=0

* Cost: the real-cell cases took 2.4 CPU minutes at typical without mismatch (3.7 ns, then 9 ns from the settled
* start).

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

.if (windows == 0)

* Flip points from real cells, from the couplings' settled charge
* The included cases run first, in both polarities, and write flip_cells.txt for sulvane.pd_post.
.include $ROOT/benches/flip_cases.sp

.else

* Ideal-step windows: enable, reset, 100 clock cycles in each polarity, read 30 ns later
* Release pd_reset 40.5 ns after pd_en, past the detector's start-up (startup_ns, at most 31 ns at the nine points).
Iref avdd iref 125.5u
Xbias iref vsource vcascode vstarve_n vstarve_p vdetector pd_en avdd dvdd 0 sulvane_bias
Ven enable_drive 0 PWL(0 0 5n 0 5.05n {dvdd})
Vreset reset_drive 0 PWL(0 {dvdd} 45.5n {dvdd} 45.55n 0)
Vswap swap_drive 0 PWL(0 0 145.5n 0 145.55n {dvdd})
Ren enable_drive pd_en 1k
Rreset reset_drive pd_reset 1k
Rswap swap_drive pd_swap 1k

* Each case drives its own detector. Sources step through 25 ohm into 300 fF per side.
* Outputs sit 100 mV below avdd with the array half on, the replica 6.25 mV below.

* thermometer step, both transitions 3 ps early
Votlp otlp_drive 0 PULSE({vdd-0.10625} {vdd-0.09375} 997p 35p 35p 965p 2000p)
Votln otln_drive 0 PULSE({vdd-0.09375} {vdd-0.10625} 997p 35p 35p 965p 2000p)
Vrtlp rtlp_drive 0 PULSE({vdd-0.0125} {vdd} 1000p 35p 35p 965p 2000p)
Vrtln rtln_drive 0 PULSE({vdd} {vdd-0.0125} 1000p 35p 35p 965p 2000p)
Rotlp otlp_drive otlp 25
Cotlp otlp 0 300f
Rotln otln_drive otln 25
Cotln otln 0 300f
Rrtlp rtlp_drive rtlp 25
Crtlp rtlp 0 300f
Rrtln rtln_drive rtln 25
Crtln rtln 0 300f
Xtl otlp otln rtlp rtln pd_en pd_reset pd_swap 0 lead_tl vdetector avdd dvdd 0 sulvane_detector
Cltl lead_tl 0 10f

* thermometer step, both transitions 3 ps late
Votgp otgp_drive 0 PULSE({vdd-0.10625} {vdd-0.09375} 1003p 35p 35p 965p 2000p)
Votgn otgn_drive 0 PULSE({vdd-0.09375} {vdd-0.10625} 1003p 35p 35p 965p 2000p)
Vrtgp rtgp_drive 0 PULSE({vdd-0.0125} {vdd} 1000p 35p 35p 965p 2000p)
Vrtgn rtgn_drive 0 PULSE({vdd} {vdd-0.0125} 1000p 35p 35p 965p 2000p)
Rotgp otgp_drive otgp 25
Cotgp otgp 0 300f
Rotgn otgn_drive otgn 25
Cotgn otgn 0 300f
Rrtgp rtgp_drive rtgp 25
Crtgp rtgp 0 300f
Rrtgn rtgn_drive rtgn 25
Crtgn rtgn 0 300f
Xtg otgp otgn rtgp rtgn pd_en pd_reset pd_swap 0 lead_tg vdetector avdd dvdd 0 sulvane_detector
Cltg lead_tg 0 10f

* binary step with its imbalance, 3 ps early
Voblp oblp_drive 0 PULSE({vdd-0.11215} {vdd-0.10040} 997p 35p 35p 965p 2000p)
Vobln obln_drive 0 PULSE({vdd-0.08785} {vdd-0.09960} 997p 35p 35p 965p 2000p)
Vrblp rblp_drive 0 PULSE({vdd-0.0125} {vdd} 1000p 35p 35p 965p 2000p)
Vrbln rbln_drive 0 PULSE({vdd} {vdd-0.0125} 1000p 35p 35p 965p 2000p)
Roblp oblp_drive oblp 25
Coblp oblp 0 300f
Robln obln_drive obln 25
Cobln obln 0 300f
Rrblp rblp_drive rblp 25
Crblp rblp 0 300f
Rrbln rbln_drive rbln 25
Crbln rbln 0 300f
Xbl oblp obln rblp rbln pd_en pd_reset pd_swap dvdd lead_bl vdetector avdd dvdd 0 sulvane_detector
Clbl lead_bl 0 10f

* binary step with its imbalance, 3 ps late
Vobgp obgp_drive 0 PULSE({vdd-0.11215} {vdd-0.10040} 1003p 35p 35p 965p 2000p)
Vobgn obgn_drive 0 PULSE({vdd-0.08785} {vdd-0.09960} 1003p 35p 35p 965p 2000p)
Vrbgp rbgp_drive 0 PULSE({vdd-0.0125} {vdd} 1000p 35p 35p 965p 2000p)
Vrbgn rbgn_drive 0 PULSE({vdd} {vdd-0.0125} 1000p 35p 35p 965p 2000p)
Robgp obgp_drive obgp 25
Cobgp obgp 0 300f
Robgn obgn_drive obgn 25
Cobgn obgn 0 300f
Rrbgp rbgp_drive rbgp 25
Crbgp rbgp 0 300f
Rrbgn rbgn_drive rbgn 25
Crbgn rbgn 0 300f
Xbg obgp obgn rbgp rbgn pd_en pd_reset pd_swap dvdd lead_bg vdetector avdd dvdd 0 sulvane_detector
Clbg lead_bg 0 10f

* thermometer step, rising transition 6 ps late, falling on time
Vomxp omxp_drive 0 PULSE({vdd-0.10625} {vdd-0.09375} 1006p 35p 35p 959p 2000p)
Vomxn omxn_drive 0 PULSE({vdd-0.09375} {vdd-0.10625} 1006p 35p 35p 959p 2000p)
Vrmxp rmxp_drive 0 PULSE({vdd-0.0125} {vdd} 1000p 35p 35p 965p 2000p)
Vrmxn rmxn_drive 0 PULSE({vdd} {vdd-0.0125} 1000p 35p 35p 965p 2000p)
Romxp omxp_drive omxp 25
Comxp omxp 0 300f
Romxn omxn_drive omxn 25
Comxn omxn 0 300f
Rrmxp rmxp_drive rmxp 25
Crmxp rmxp 0 300f
Rrmxn rmxn_drive rmxn 25
Crmxn rmxn 0 300f
Xmx omxp omxn rmxp rmxn pd_en pd_reset pd_swap 0 lead_mx vdetector avdd dvdd 0 sulvane_detector
Clmx lead_mx 0 10f

.endif

.control
* Ideal-step windows
* Run them at reltol 5e-4: at typical 27 C that cut their CPU time from 6.4 to 5.1 minutes, moved the cycle counts
* by one and the ideal-step flip points by 0.24 ps; the real-cell flip points keep 2e-4.
alterparam windows=1
reset
option reltol=5e-4
save v(lead_tl) v(xtl.sum_p) v(xtl.sum_n) v(lead_tg) v(xtg.sum_p) v(xtg.sum_n) v(lead_bl) v(xbl.sum_p) v(xbl.sum_n)
+ v(lead_bg) v(xbg.sum_p) v(xbg.sum_n) v(lead_mx) v(xmx.sum_p) v(xmx.sum_n) v(xtl.in_gate_p) v(xtl.in_gate_n)
+ v(xtl.tail_bias)
tran 10p 271.0n 0 50p

* start-up: last time before the polarity swap that the input common mode is more than 10 mV from its settled
* value, or the tail bias more than 1% from its own
let common = (v(xtl.in_gate_p) + v(xtl.in_gate_n)) / 2
meas tran settled find common at=240.5n
meas tran tail_settled find v(xtl.tail_bias) at=240.5n
let away = (abs(common - settled) gt 0.01) + (abs(v(xtl.tail_bias) - tail_settled) gt 0.01 * tail_settled)
let away = (away gt 0) * (time gt 5n) * (time lt 145n)
let startup_ns = (vecmax(away * time) - 5n) * 1e9
echo "startup_ns = $&startup_ns"

* cycles after release from which the output stays right up to the read
foreach case tl bl
  meas tran read_$case find v(lead_$case) at=270.5n
  let wrong = (v(lead_$case) lt 0.6) * (time gt 45.5n) * (time lt 270.5n)
  let cycles_$case = ceil((vecmax(wrong * time) - 45.5n) / 1n)
  if cycles_$case lt 0
    let cycles_$case = 0
  end
  if read_$case lt 0.6
    let cycles_$case = 1000
  end
end
foreach case tg bg mx
  meas tran read_$case find v(lead_$case) at=270.5n
  let wrong = (v(lead_$case) gt 0.6) * (time gt 45.5n) * (time lt 270.5n)
  let cycles_$case = ceil((vecmax(wrong * time) - 45.5n) / 1n)
  if cycles_$case lt 0
    let cycles_$case = 0
  end
  if read_$case gt 0.6
    let cycles_$case = 1000
  end
end
let lead_cycles = max(cycles_tl, cycles_bl)
let lag_cycles = max(cycles_tg, cycles_bg)
echo "lead_cycles = $&lead_cycles"
echo "lag_cycles = $&lag_cycles"
echo "mixed_lag_cycles = $&cycles_mx"
echo "thermometer_lead_cycles = $&cycles_tl"
echo "thermometer_lag_cycles = $&cycles_tg"
echo "binary_lead_cycles = $&cycles_bl"
echo "binary_lag_cycles = $&cycles_bg"

* Ideal-step flip points, the skew at which the integrator's net change over the window is zero, interpolated
* between the cases at -3 and +3 ps, with the sign of the real-cell flip points
let integrator = v(xtl.sum_p) - v(xtl.sum_n)
meas tran start_tl find integrator at=46.5n
meas tran end_tl find integrator at=245.5n
let net_tl = end_tl - start_tl
let integrator = v(xtg.sum_p) - v(xtg.sum_n)
meas tran start_tg find integrator at=46.5n
meas tran end_tg find integrator at=245.5n
let net_tg = end_tg - start_tg
let integrator = v(xbl.sum_p) - v(xbl.sum_n)
meas tran start_bl find integrator at=46.5n
meas tran end_bl find integrator at=245.5n
let net_bl = end_bl - start_bl
let integrator = v(xbg.sum_p) - v(xbg.sum_n)
meas tran start_bg find integrator at=46.5n
meas tran end_bg find integrator at=245.5n
let net_bg = end_bg - start_bg
let flip_thermometer_ideal_ps = 3 * (net_tl + net_tg) / (net_tl - net_tg)
let flip_binary_ideal_ps = 3 * (net_bl + net_bg) / (net_bl - net_bg)
let thermometer_mv_per_ps = (net_tl - net_tg) / 6 * 1e3
let binary_mv_per_ps = (net_bl - net_bg) / 6 * 1e3
echo "flip_thermometer_ideal_ps = $&flip_thermometer_ideal_ps"
echo "flip_binary_ideal_ps = $&flip_binary_ideal_ps"
echo "thermometer_mv_per_ps = $&thermometer_mv_per_ps"
echo "binary_mv_per_ps = $&binary_mv_per_ps"
.endc

.end
