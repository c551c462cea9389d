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
is drawn yet) and names the bench and corner that made it. Rows that are not met, or whose bench is not built yet,
stand in `signoff/pending` with their reason.

RESULTS_TABLE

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
configuration in `signoff/`. It takes about CI_MINUTES minutes on 8 cores.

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
