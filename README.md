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

## Results

The macro's figures below are on transistors. The source and switch array is drawn (`layout/sulvane_array.tcl`),
and every bench that holds it simulates its extracted netlist: Magic's capacitance-only extraction with the shorted
dummy units left out (`make extracted`). The other blocks are schematic netlists with junction areas and
`cap_cpara` wire estimates. The `calibration` bench times each group into a load of its own, with the group's
common-node and switch-gate capacitance read from the extracted array. Every figure comes from run C, the CI run of
2026-12-20 on a clean clone (`signoff run` on both configurations), except where a row names another run. Rows that
are not met, or whose bench is not built yet, stand in `signoff/pending` with their reason.

| Row | Limit | Result | View | Status |
|---|---|---|---|---|
| `convert` 64-sample sine, bin 31 | at least 48 dBc | 51.3 (tt), 51.4 (ss), 51.4 (ff) dBc, every trim code at 8 | extracted array | met |
| `ramp` 256-code ramp | 0 reversals | 0 at every corner | extracted array | met |
| `trim_one` one cell trimmed by the loop | at most 5 ps | 1.88 ps after the loop settled (five decisions, done at 975 ns) | extracted array | met |
| `power` with the detector off | at most 30 mW | 27.4 mW, every one of 30 gate-level codes right | extracted array | met |
| `inl` INL before trim, macro configuration | at most 0.5 LSB | 0.07 to 0.37 LSB, 10 samples at each corner | extracted array | met |
| `inl` INL before trim, array configuration | at most 0.5 LSB | 0.07 to 0.29 LSB, 10 samples at each corner | extracted array | met |
| array DRC and LVS | clean, match | DRC clean in the kit's KLayout deck, LVS match, open tree branch caught | layout | met |
| `skew` residual skew after production trim | at most 5 ps | 1.02 to 1.93 ps (tt), 2.33 to 4.36 ps (ss), 1.21 to 2.59 ps (ff), 5 samples, codes kept from 27 C and 1.20 V | array loads from the extraction | met |
| `pd_lead` detector, 3 ps lead | at most 200 cycles | 1 to 44 cycles at all 9 points | extracted array | met |
| `pd_lag` detector, 3 ps lag | at most 200 cycles | 0 to 17 cycles at all 9 points | extracted array | met |
| `ddb_step` largest buffer step | at most 3.5 ps | 1.72 to 1.96 ps | schematic | met |
| `ddb_monotonic` smallest step | at least 0 | 1.64 to 1.80 ps | schematic | met |
| `ddb_range` buffer range | at least 24 ps | 25.1 to 28.0 ps | schematic | met |
| `sfdr`, `agreement`, logic and flow rows | | not built yet (model, logic bench, flow) | | open |

The two `inl` rows differ sample by sample, likely because the macro's extraction leaves out the dummy units, so
the seeded draws fall on other devices (not checked). The bench figures that the rows do not judge, from the same run:

| Figure | Result |
|---|---|
| `dac.data_after_switch_ps`, `dac.data_before_clock_ps` over every cell at trim codes 0 and 15 | at least 412 ps and 418 ps (limits 150 ps and 300 ps), all three corners |
| `dac.latency_cycles` (the bench fails on any other value) | 5 at every corner |
| `dac.common_dip_thermometer_mv`, largest common-node dip of T1 to T15 and MSB0 | 24.8 mV (ss), 30.3 mV (tt), 35.9 mV (ff); design target 30 mV at the slow corner |
| `dac.common_dip_b0_mv` to `dac.common_dip_b3_mv` | 18.2 to 20.3 mV (ss), 23.1 to 25.5 mV (tt), 27.9 to 30.7 mV (ff) |
| `calibration.skew_untrimmed_ps`, spread of the 16 converting groups | 7.4 to 12.7 ps (design target 4.5 ps, open) |
| `calibration.step_max_ps` with mismatch | 2.23 to 2.69 ps (design target 2.8 ps) |
| `calibration.drift_max_ps`, largest change of a group between 27 C and its corner | -1.7 to +4.7 ps |
| `pd.flip_thermometer_ps`, `pd.flip_binary_ps` from real cells on the extracted array | thermometer -0.26 to -1.31 ps, binary -0.92 to -2.55 ps (targets 1.5 ps from zero and 0.7 ps apart, open) |

The common-node dip is the fall of each cell's common node below both its settled levels, over every transition
while all cells toggle at trim codes 0 and 15. It is largest at the fast corner.

The drawn array is 130.8 um by 197.5 um (`sulvane_array.area_um2`, 25,836 um2): 271 units in a grid with a ring of
dummy units, each 16-unit group in four quads placed point-symmetric about the centre, the switch pairs in a row
above it, and the binary output tree on the upper metals. The picture is made by `scripts/render_array.py` from the
GDS that `make layout` writes.

![Drawn source and switch array](doc/sulvane_array.png)

The shortest bench of each block was also run once at nine corners that cross the signoff corners (slow and fast
at the other temperature or supply, sf and fs, and swapped passives). Every figure met its limit there; the table is
in `doc/corners.rst`.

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
then `signoff run` on every configuration in `signoff/`, the array's beside the macro's at low priority. Run C took
59.8 minutes on 8 cores and 445 CPU minutes (`time` of the whole script), with 100 tests passed. `sulvane_array`
ended `SIGNOFF PASS` and `sulvane` ended `SIGNOFF OPEN`: every built row was met, the planted delay-buffer fault was
caught, and what failed is on the pending list. Each run had about a core to itself (the array's runs shared the
cores at low priority for the first half hour), so its wall time stands roughly for its CPU time: a `dac` run took
48 to 55 minutes, `trim_loop` 56 and a `pd` point 8 to 12. A `calibration` sample takes about 6 CPU minutes (378 CPU
seconds in a `signoff sim` at typical without mismatch). `dac` and `trim_loop` are over their 30-minute budgets and
the slower `pd` points over their 10-minute one (`signoff/pending`).

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: unit, switches, bias, flip-flop and driver, delay buffer, clock dummy, and the detector's input stage, gain stage, 15/16 divider, slicer, polarity exchange, pump, readout and bias |
| `spice/` | SPICE levels above the leaves: array, cell, loads, detector, macro |
| `rtl/` | front end, calibration search and their common top (SystemVerilog) |
| `benches/` | ngspice decks and the logic they co-simulate, one for each bench of the limits, and the real-cell flip-point cases that `pd` and `calibration` share |
| `sulvane/` | measurements (INL, switching times and skew, SFDR, ramp steps) and the calibration bench |
| `layout/` | the Magic script that draws the source and switch array |
| `scripts/` | front-end synthesis onto the kit's cells and its conversion to SPICE, the extraction without dummies, the array's picture |
| `signoff/` | the macro's and the array's configurations, the locked limits and the pending list |
| `doc/` | design review, design failures, crossed corners, the clock path's power and skew by device, the array's picture |
| `corners/` | the crossed corners' configuration, run outside CI by `make crossed` |
| `tests/` | known-answer tests of the measurements, planted faults |
