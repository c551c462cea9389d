# Sulvane

Sulvane is an 8-bit, 1 GS/s segmented current-steering transmit DAC hard macro for a direct-synthesis radio on
IHP SG13G2. Its main figure is SFDR near Nyquist, which is set by timing skew between the current cells. Every timing
group has a 4-bit delay buffer in its clock path, and a lead-lag phase detector compares each group with a reference
cell (MSB0) during production calibration, so the skew can be trimmed out.

```
            data[7:0]                                     cal_clk
               |                                             |
   clk --+-> sulvane_frontend ------------------+     sulvane_calibration <---- pd_lead
         |   (register, 4-4 decode,             |      (search, trim registers)      ^
         |    calibration patterns)             |        | trim x17  | pd_en/reset/swap/binary
         |        | therm[15:1] bin[3:0] ref    |        v           v               |
         |        v                             |   +----------------------------------------------+
         +--> clock tree --> 17 x sulvane_delay --> 20 x sulvane_cell (flip-flop, switch driver)   |
              (4 branches)   (T1..T15, B, MSB0)  |         |                                         |
                                                  |         v                                         |
            iref --> sulvane_bias -------------> sulvane_array: 271 cascoded units, 20 switch pairs   |
                     (source, cascode,            |     |  outp/outn (H-tree)     | replica_p/n (MSB0) |
                      starving, detector)         |     v                         v                    |
                                                  |  50 ohm rppd to avdd     25 ohm rppd + MIM replica |
                                                  |     |                         |                    |
                                                  |     +------> sulvane_detector <+--------------------+
                                                  +----------------------------------------------------+
```

Each output has a 50 ohm rppd to `avdd` on chip, and the board adds 50 ohm to `avdd` and its pad, so each output
sees 25 ohm. `iref` takes 125.5 uA, which sets the 8 mA full scale. The replica load is sized for the board's
50 ohm to `avdd` and 300 fF on each output. A larger pad delays `outp` against the replica: with 1.04 pF on each
output, `outp` crosses 13.5 ps after the replica at typical (scratch run), nearly all of the 14 ps that the trim
codes below mid-scale can take off a group, and the search then leans on MSB0's code and its repeats.

## Results

The macro's figures below are on transistors. The source and switch array is drawn (`layout/sulvane_array.tcl`),
and every bench that holds it simulates its extracted netlist: Magic's capacitance-only extraction with the shorted
dummy units left out (`make extracted`). The other blocks are schematic netlists with junction areas and
`cap_cpara` wire estimates. The `calibration` bench times each group into a load of its own, with the group's
common-node and switch-gate capacitance read from the extracted array. Each figure names its run:

- run F, the CI run of 2026-12-21 on a clean clone with an empty HOME (`.ci/run`: `signoff run` on both
  configurations, 59.0 minutes, 448.7 CPU minutes), of the committed sources but for the `calibration` bench's
  flip-point deck, which then solved with KLU and failed at the operating point of slow-corner sample 4;
- run G, the same on the committed sources, with that deck on SPARSE (67.2 minutes and 466.2 CPU minutes, with two
  to three scratch simulations beside it for its first 50 minutes, so its times are not the budget's measure);
- run H, the same on the committed sources but for comments, with nothing else on the machine (61.9 minutes,
  469.2 CPU minutes), which measures the CPU budget below and repeated run G's figures;
- run I, the same on the sources with the model and the `agreement` bench, stopped after 57 minutes because its
  first two `calibration` samples had passed their 30-minute time-out beside the `dac` and `agreement` simulations;
- run J, the same on the committed sources but for comments and documents, with those time-outs at 75 and 45
  minutes; its figures below are those of the benches that had ended when this table was made (every `calibration`,
  `dac`, `agreement`, `power` and `trim_loop` run), and runs I and J agree wherever both ended;
- run P, `signoff sim` of `pd` at the nine points on 2026-12-22, with the replica's gate capacitance and B's
  reference load, and its ideal-step decks rerun with ngspice once B's ideal step had B's edge (1130 fF);
- run K, the CI run of 2026-12-22 on a clean clone with an empty HOME, of the committed sources with the replica's
  gate capacitance and B's reference load but for comments and documents (71.8 minutes, 526.3 CPU minutes), every
  run of which ended;
- scratch runs, `signoff sim` of one bench on 2026-12-21, each named by its corner.

Runs F to J predate the replica's gate capacitance and B's reference load. Run G repeated every figure of run F that
both ran, to the printed digits but for the `calibration` samples' flip points, which moved by up to 0.03 ps. Run K
repeated run P's real-cell turning points to the printed digits, and run F's `ramp`, `power`, `inl` and `ddb`
figures. Rows that are not met, or whose bench is not built yet, stand in
`signoff/pending` with their reason.

| Row | Limit | Result | What it simulates | Status |
|---|---|---|---|---|
| `convert` 64-sample sine, bin 31 | at least 48 dBc | 51.24 (tt), 51.45 (ss), 50.49 (ff) dBc, every trim code at 8 (run K; run F gave 51.78 at tt) | whole macro, extracted array | met |
| `ramp` 256-code ramp | 0 reversals | 0 at every corner (run K) | whole macro, extracted array | met |
| `trim_one` one cell trimmed by the loop | at most 5 ps | 2.46 ps, done at 600 ns with 60-cycle windows at a 200 MHz `cal_clk` (run K; 1.79 ps in run F) | T1, MSB0, extracted array, detector and logic | met |
| `power` with the detector off | at most 30 mW | 27.80 mW (avdd 10.71, dvdd 17.09), every one of 30 gate-level codes right (run K) | whole macro, gate-level front end, extracted array | met |
| `inl` INL before trim, macro configuration | at most 0.5 LSB | 0.07 to 0.37 LSB, 10 samples at each corner (run K) | extracted array with bias and drivers | met |
| `inl` INL before trim, array configuration | at most 0.5 LSB | 0.07 to 0.29 LSB, 10 samples at each corner (run K) | extracted array | met |
| array DRC and LVS | clean, match | DRC clean in the kit's KLayout deck, LVS match, open tree branch caught (run K) | layout | met |
| `skew` residual skew after production trim | at most 5 ps | 1.76 to 9.11 ps (tt), 3.18 to 11.89 ps (ss), 1.68 to 7.62 ps (ff); missed in 7 of 15 samples (typical 1 and 5, slow 1, 2, 4 and 5, fast 1), worst in slow sample 1 (run K); 0.77 ps at typical without mismatch (scratch, before the replica change) | array loads from the extraction, search at the detector's own flip points on the model's detector | open |
| `pd_lead` detector, 3 ps lead | at most 200 cycles | 19 to 31 cycles at all nine points (run K) | schematic detector, ideal 35 ps steps into 25 ohm and 1040 fF (B's into 1130 fF) | met |
| `pd_lag` detector, 3 ps lag | at most 200 cycles | 0 cycles at all nine points; mixed case 0 (run K) | as `pd_lead` | met |
| `pd_real_cells` turning skew on real cells | -3 to +3 ps | thermometer step -1.45 to +1.47 ps, B -1.84 to +0.51 ps at the nine points (runs P and K) | whole macro with the extracted array and the board's load, its recorded outputs repeated into the schematic detector over the logic's window | met |
| `pd_lead_mismatch`, `pd_lag_mismatch` | at most 200 cycles | lead: 116, 132, 210, 166 cycles and no decision in samples 1 to 5; lag: 208 cycles, no decision, 118, 0 and 5 cycles (run K, `doc/failures.rst`) | as `pd_lead`, five samples at typical | open |
| `ddb_step` largest buffer step | at most 3.5 ps | 1.72 to 1.96 ps (run K) | schematic | met |
| `ddb_monotonic` smallest step | at least 0 | 1.64 to 1.80 ps (run K) | schematic | met |
| `ddb_range` buffer range | at least 24 ps | 25.1 to 28.0 ps (run K) | schematic | met |
| `sfdr` 4096-sample sine, bin 1991, after trim | at least 48 dBc | 53.07 to 58.83 (tt), 54.30 to 58.34 (ss), 54.36 to 58.95 (ff) dBc, five samples at each corner (run K) | model, parameters from each sample's block simulations on transistors with the extracted array | met |
| `sfdr_stretch` (stretch) | at least 56 dBc | missed in 8 of 15 samples, lowest 53.07 dBc (tt sample 5, run K) | model | open, gates nothing |
| `trim_gain` (stretch) | median at least 10 dB over 20 samples | median 0.38 dB over samples 1 to 5 at typical (-3.55 to 6.97); samples 6 to 20 refused (run K) | model | open, gates nothing |
| `agreement` model against transistors, 64-sample sine, bin 31, uneven trim codes | at most 3 dB | 1.54 dB (transistors 45.44 dBc, model 43.90 dBc); 0.24 dB with every code at 8 (51.24 and 51.48 dBc) (run K) | whole macro on transistors with the extracted array, and the model from block simulations at typical | met |
| logic and flow rows | | not built yet (logic bench, reset test, flow) | | open |

The two `inl` rows differ sample by sample, likely because the macro's extraction leaves out the dummy units, so the
seeded draws fall on other devices (not checked). The `pd` rows count the cycles after which the integrator stays on
the right side of the readout's threshold, which each run measures. The readout's threshold in those windows sits
0.9 mV to 1.3 mV on the lead side (run K), so a 3 ps lag is on its side from the first cycle. The bench figures that
the rows do not judge:

| Figure | Result |
|---|---|
| `dac.data_after_switch_ps`, `dac.data_before_clock_ps` over every cell at trim codes 0 and 15 | at least 404.0 ps and 417.8 ps (limits 150 ps and 300 ps), all three corners (run F) |
| `dac.latency_cycles` (the bench fails on any other value) | 5 at every corner (run F) |
| `dac.common_dip_thermometer_mv`, largest common-node dip of T1 to T15 and MSB0 | 24.8 mV (ss), 29.9 mV (tt), 33.6 mV (ff) (run F); design target 30 mV at the slow corner |
| `dac.ramp_seam_mv`, the shared code of the two ramp simulations | -0.031 to -0.058 mV (run F) |
| `calibration.skew_untrimmed_ps`, spread of the 16 converting groups | 6.94 to 12.87 ps in run K's samples (design target 4.5 ps, open) |
| `calibration.drift_max_ps`, largest change of a group between 27 C and its corner | 0.375 ps at typical without mismatch (scratch, before the replica change); -2.19 to +2.49 ps in run K's samples |
| `calibration.step_timing_ps_per_v`, how much earlier a step of all 15 thermometer groups crosses than one group's, per volt | -6.66 (tt), -8.43 (ss), -5.33 (ff) ps a volt (run K) |
| `pd.real_binary_edge_ratio`, B's 20% to 80% time over a thermometer step's on the same outputs | 1.052 at typical, 27 C, 1.052 to 1.156 at the nine points (run K); 1.065 at typical in 6 ns scratch records timed from 3.6 ns |
| `pd.thermometer_mv_per_ps`, `pd.binary_mv_per_ps` | 2.9 to 5.4 mV per ps over a window (run K; target about 13, open) |
| `pd.startup_ns` | 56 to 135 ns at the nine points (run K); the logic waits 160 ns |

The `dac` bench's time step costs SFDR at the fast corner: a replay of run F's fast-corner sine part with a 5 ps
largest step and `reltol` 3e-4 gave 51.45 dBc, 1.0 dB above the bench's figure (`doc/failures.rst`). The typical and
slow corners were not replayed.

The common-node dip is the fall of each cell's common node below both its settled levels, over every transition
while all cells toggle at trim codes 0 and 15. It is largest at the fast corner.

### SFDR after trim, from the model

The long record runs on the real-number model (`model/sulvane_dac_model.sv`, described in `doc/model.rst`). Each
`calibration` run makes the model's parameters for its own corner and mismatch sample from block simulations on
transistors:

| Parameter | Block simulation | Condition |
|---|---|---|
| each group's rising and falling instants at every trim code | the 17 timing groups (tree, delay buffers, cells, switch pairs, units) with the array's capacitances, a toggle at mid-scale and a sweep of every code read on the cells' own clock | 27 C, 1.20 V |
| the detector's flip points | `benches/flip_cases.sp`: the sample's detector with real cells on the extracted array | 27 C, 1.20 V |
| each cell's current | operating points of the extracted array with its bias, each cell in turn | production and corner |
| the output pole | an AC run of the extracted array with its terminations and pads (920 fF and 25 ohm at typical, run J) | production and corner |
| the instants at mid-scale and at the kept codes | the timing groups again, toggled at code 8 and at the final codes | corner |
| the step timing | the 15 thermometer groups on the macro's tree and the extracted array, one group's step against all fifteen's, without mismatch | corner |

The calibration logic (`rtl/sulvane_logic.sv`) then runs its whole search on the model's detector at the production
condition, and the model converts the 4096-sample sine at bin 1991 with the final codes and with every code at 8.
The `agreement` bench checks the model against the whole macro on transistors: the 64-sample sine at bin 31 with a
fixed uneven trim pattern (T1 to T15 at 15, 13, 11, 9, 7, 5, 3, 1, 3, 5, 7, 9, 11, 13, 15) and with every code at 8.

The model's figures in run K, five mismatch samples at each corner (the trim gain's row asks for 20 at typical, and
samples 6 to 20 are refused for CPU time):

| Corner | SFDR after trim | SFDR with every code at 8 | Trim gain | Step timing |
|---|---|---|---|---|
| tt, 1.20 V, 27 C | 53.07 to 58.83 dBc | 49.32 to 59.73 dBc | -3.55 to 6.97 dB, median 0.38 | -6.66 ps a volt |
| ss, 1.14 V, -40 C | 54.30 to 58.34 dBc | 50.98 to 61.75 dBc | -3.42 to 5.17 dB, median 1.89 | -8.43 ps a volt |
| ff, 1.26 V, 85 C | 54.36 to 58.95 dBc | 51.24 to 63.05 dBc | -5.69 to 7.70 dB, median -5.57 | -5.33 ps a volt |

The trim gains little because the trim aligns each group's crossing at the detector's flip point, while the model's
SFDR after trim is set by the cells' current mismatch and the step timing's third harmonic, which no trim code moves.
Where a sample's groups happen to lie close untrimmed, the residual of up to one step (about 2 ps) and B's flip point
can leave it worse after trim. Note that the model still lacks part of the transistors' third harmonic
(`model_third_harmonic` in `signoff/pending`), so these figures can read high by up to about 4 dB.

The detector is an input stage and two gain stages in each chain, each behind its own MIM coupling, a differential
slicer and a polarity exchange at rail level, then a charge pump and readout (`spice/sulvane_detector.spice`). While
B is measured, `pd_binary` switches a 15/16 capacitive divider onto the reference chain's input and 84 fF onto each
replica line (`sulvane_binary_load`), which gives MSB0's step B's size and B's softer edge. The replica's capacitance
is half MIM and half MOS gate capacitance (`spice/sulvane_load.spice`). Its step's size follows the rppd fully, while
the outputs' follows it half beside the board's fixed 50 ohm. The gate capacitance falls where the rppd and MIM rise,
so the replica's edge follows the corners partway, which balances the size error in the detector's reading.

The `pd` bench records the whole macro in the calibration pattern of T1 and of B for 4.8 ns, on transistors with the
extracted array, the board's 50 ohm and 300 fF, the clock through a kit buffer and the cell data through kit
buffers, every trim code at 8. It repeats the last recorded period of the outputs and the replica into the
schematic detector from ideal sources, which replay the node voltages recorded with the detector on them, with the group's outputs delayed so that its switch gates sit 3 ps before and 3 ps after
MSB0's, and runs the logic's sequence: 60 ns of reset, 100 cycles in each polarity, and the read 10 ns after the
window. The turning point is where the integrator, against the readout's threshold from a DC sweep, crosses between
the two windows. At the fast corner, 85 C, before the replica change, a whole-macro run of the same window ended within
0.1 ps of the repeated record (`doc/failures.rst`). Turning points in runs P and K, which agree to the printed digits, in ps at the switch
gates:

| Corner | thermometer -40 C | 27 C | 85 C | B -40 C | 27 C | 85 C |
|---|---|---|---|---|---|---|
| tt | +0.65 | -0.01 | -0.66 | +0.51 | +0.00 | -0.63 |
| ss | +1.47 | -0.12 | -1.45 | +0.48 | -0.42 | -1.84 |
| ff | +0.13 | -0.10 | -0.30 | +0.22 | -0.01 | -0.26 |

The detector decides every ideal-step case without mismatch, but with mismatch its offsets still exceed a 3 ps skew
in every sample at typical. That third attempt is recorded in `doc/failures.rst`, and the exchange of whole chains
(`pd_chop`) is the next step. The `calibration` bench measures each sample's flip points on real cells with that
sample's detector and decides the search with them, so a detector that misses its flip-point budget shows in `skew`.

The drawn array is 130.8 um by 197.5 um (`sulvane_array.area_um2`, 25,836 um2): 271 units in a grid with a ring of
dummy units, each 16-unit group in four quads placed point-symmetric about the centre, the switch pairs in a row
above it, and the binary output tree on the upper metals. The picture is made by `scripts/render_array.py` from the
GDS that `make layout` writes.

![Drawn source and switch array](doc/sulvane_array.png)

The shortest bench of each block was also run once at nine corners that cross the signoff corners (slow and fast
at the other temperature or supply, sf and fs, and swapped passives). Every figure met its limit there; the table is
in `doc/corners.rst`. Those runs predate the replica's gate capacitance and B's reference load and were not rerun;
the swapped passives are where the gate capacitance and the rppd no longer move together.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, Magic, KLayout, ngspice 45 with Icarus co-simulation (`d_cosim`), Icarus
Verilog, Yosys, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool. `signoff run` prints a
verdict on its last line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
on the pending list.

Set up the build (netlists, the drawn array and its extraction) and run the main job, the whole macro converting a
ramp and a sine at the typical corner:

```
make all layout extracted && signoff sim signoff/sulvane.toml dac --corner tt_1p20V_27C
```

Run the tests:

```
make test
```

`.ci/run` installs what it needs, builds everything from source, draws and extracts the array, runs the tests and
then `signoff run` on every configuration in `signoff/`, the array's beside the macro's at low priority.

### CPU and wall time

Run K took 526.3 CPU minutes (user and system time of `.ci/run`) and 71.8 minutes on eight cores, against a budget of
520 CPU minutes and 75 minutes with no run over 40 CPU minutes, so it is 6 CPU minutes over (`cpu_budget` in
`signoff/pending`). That time does not hold the `sfdr` fault, whose 15 `calibration` reruns have no `[[fault]]` entry
(`fault_binary_clock_ahead`). `scripts/cpu_usage.py`, run beside CI, sampled each run's processes once a second
(523.3 CPU minutes in all); the wall time of a run is the span of its folder's files.

| Bench | Runs | CPU minutes a run | CPU minutes in all | Wall minutes a run | Time-out |
|---|---|---|---|---|---|
| `pd` | 9, and 5 samples | 14.9 to 19.4, samples 6.5 to 7.2 | 188.5 | up to 19.6 | 60 |
| `calibration` | 15, and 15 refused | 9.4 to 12.7 | 159.8 | up to 20.2 | 75 |
| `dac` | 3 | 30.0 to 34.3 (ff) | 94.5 | up to 24.2 | 75 |
| `trim_loop` | 1 | 21.2 | 21.2 | 33.3 | 75 |
| `agreement` | 1 | 19.2 | 19.2 | 15.0 | 45 |
| `inl`, both configurations | 60 | 0.2 to 0.4 | 20.5 | up to 10.7 (array, at low priority) | 30 (default) |
| `power` | 1 | 6.8 | 6.8 | 16.0 | 30 |
| `ddb` | 9 | 0.4 to 0.5 | 4.2 | up to 0.5 | 30 (default) |
| build, tests, array DRC, LVS and extraction, planted faults | | | 8.6 | | |

A `pd` point runs the ideal-step windows (6.2 to 6.9 CPU minutes in run P), then the whole macro's records and the
detector's windows on them; a mismatch sample runs the windows alone. The `pd` bench dropped its real-cell flip
cases, which the `calibration` bench still runs. Run J, with those cases in `pd` and before the replica change, took
12.5 to 15.9 CPU minutes a `calibration` sample and 42.5 to 47.6 a `dac` run, and its rows' runs ended after 83
minutes; the same benches took less in run K, which was not traced further.

Run H, before the model, took 469.2 CPU minutes and 61.9 minutes. Run F, before the `calibration` flip-point deck
moved to SPARSE, took 448.7 CPU minutes and 59.0 minutes, its longest run 38.0 CPU minutes (`dac` at ff).

The `dac` bench runs three simulations of the whole macro side by side: the data-margin windows with the low half of
the ramp (159 ns), the high half of the ramp (144 ns) and the sine (88 ns). The longest took 13.3 to 14.9 CPU minutes in run H.
Three `dac` benches put nine simulations on eight cores beside the other benches at the start of CI, so each gets
about half a core, and a part's wall time is about 1.7 times its CPU time. The `calibration` and `pd` runs are over the plan's
4 and 10 CPU minutes a run (`cpu_budget` in `signoff/pending`). The fast-corner `dac` run has little margin: in run
G, with scratch simulations beside CI, it took 40.8 CPU minutes (36.4 and 36.7 at the other corners).

The crossed corners run outside CI with `make -j N crossed` (`doc/corners.rst`).

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: unit, switches, bias, flip-flop and driver, delay buffer, clock dummy, and the detector's input stage, gain stage, 15/16 divider, binary-group reference load, slicer, polarity exchange, pump, readout and bias |
| `spice/` | SPICE levels above the leaves: array, cell, timing groups, loads, detector, macro |
| `model/` | the real-number model of the macro and its detector (`doc/model.rst`) |
| `rtl/` | front end, calibration search and their common top (SystemVerilog) |
| `benches/` | ngspice decks and the logic they co-simulate, one for each bench of the limits, and the real-cell flip-point cases of the `calibration` bench |
| `sulvane/` | measurements (INL, switching times and skew, SFDR, ramp steps, step timing, cell currents, the detector's turning points on real cells), the detector, calibration and agreement benches and the model's driver |
| `layout/` | the Magic script that draws the source and switch array |
| `scripts/` | front-end synthesis onto the kit's cells and its conversion to SPICE, the extraction without dummies, the array's picture |
| `signoff/` | the macro's and the array's configurations, the locked limits and the pending list |
| `doc/` | design review, design failures, the model's guide, crossed corners, the clock path's power and skew by device, the array's picture |
| `corners/` | the crossed corners' configuration, run outside CI by `make crossed` |
| `tests/` | known-answer tests of the measurements, planted faults |
