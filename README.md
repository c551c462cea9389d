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
         |    calibration patterns)             |        | trim x17  | pd_en/reset/swap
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

Every figure below is on transistors (schematic netlists with junction areas and `cap_cpara` wire estimates; nothing
is drawn yet) and comes from run A, the CI run of 2026-12-20 on a clean clone (`signoff run signoff/sulvane.toml`).
Rows that are not met, or whose bench is not built yet, stand in `signoff/pending` with their reason.

| Row | Limit | Result | Status |
|---|---|---|---|
| `convert` 64-sample sine, bin 31 | at least 48 dBc | 51.4 (tt), 49.1 (ss), 51.4 (ff) dBc, every trim code at 8 | met |
| `ramp` 256-code ramp | 0 reversals | 0 at every corner | met |
| `trim_one` one cell trimmed by the loop | at most 5 ps | 0.75 ps after the loop stepped from code 8 and settled on 6 | met |
| `power` with the detector off | at most 30 mW | 18.1 mW, every one of 30 gate-level codes right | met |
| `inl` INL before trim | at most 0.5 LSB | 0.08 to 0.29 LSB, 10 samples at each corner | met |
| `skew` residual skew after trim | at most 5 ps | 1.9 to 2.7 ps (tt), 2.3 to 3.3 ps (ff), 5.8 to 9.4 ps (ss) | unmet at ss |
| `pd_lead` detector, 3 ps lead | at most 200 cycles | 0 to 45 cycles at all 9 points | met |
| `pd_lag` detector, 3 ps lag | at most 200 cycles | 0 to 22 cycles at 8 points; binary lag reads lead at ss 85 C | unmet at ss 85 C |
| `ddb_step` largest buffer step | at most 3.5 ps | 1.99 to 2.53 ps | met |
| `ddb_monotonic` smallest step | at least 0 | 1.92 to 2.36 ps | met |
| `ddb_range` buffer range | at least 24 ps | 29.3 to 36.7 ps | met |
| `sfdr`, `agreement`, logic and flow rows | | not built yet (model, logic bench, flow) | open |

The detector flip points printed by the `pd` bench in run A lie between -0.11 and 0.00 ps for a thermometer step, and
between -6.7 and +1.3 ps for the binary group's step. The untrimmed spread of the 17 groups (`calibration`) is 11 to
28 ps over corners and samples.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, ngspice 45 with Icarus co-simulation (`d_cosim`), Icarus
Verilog, Yosys, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool. `signoff run` prints a
verdict on its last line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
on the pending list.

Set up the build and run the main job, the whole macro converting a ramp and a sine at the typical corner:

```
make all && signoff sim signoff/sulvane.toml dac --corner tt_1p20V_27C
```

Run the tests:

```
make test
```

`.ci/run` installs what it needs, builds everything from source, runs the tests and then `signoff run` on every
configuration in `signoff/`. Run A took 28.5 minutes on 8 cores and 213 CPU minutes, and ended `SIGNOFF OPEN` with
50 tests passed. In single-bench runs of the same day, on a loaded machine, a `dac` run took 27.5 to 32.7 CPU
minutes, `trim_loop` 24.9 and a `pd` run 7.9 to 9.5.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: unit, switches, bias, flip-flop and driver, delay buffer, clock dummy, detector |
| `spice/` | SPICE levels above the leaves: array, cell, loads, macro |
| `rtl/` | front end, calibration search and their common top (SystemVerilog) |
| `benches/` | ngspice decks and the logic they co-simulate, one for each bench of the limits |
| `sulvane/` | measurements (INL, switching times and skew, SFDR, ramp steps) and the calibration bench |
| `scripts/` | front-end synthesis onto the kit's cells and its conversion to SPICE |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review and design failures |
| `tests/` | known-answer tests of the measurements, planted faults |
