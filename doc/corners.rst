Corners crossing the signoff corners
====================================

The signoff corners are ``tt_1p20V_27C``, ``ss_1p14V_m40C`` with wcs resistors, capacitors and HBTs, and
``ff_1p26V_85C`` with bcs ones. The corners here cross them: ss and ff transistors at the other temperature or
supply, sf and fs transistors at both supply and temperature ends with typical passives, and ss or ff transistors
with the passives of the opposite end (names ending ``_bcs`` and ``_wcs``). Of the rest, ``ss_1p14V_85C`` takes wcs
passives and the two other ff corners bcs. Each corner is a ``[[corner]]`` entry with ``params = {dvdd = ...}``
equal to its vdd in ``corners/crossed.toml``, which includes ``signoff/sulvane.toml`` and adds nothing else. It
sits outside ``signoff/`` because CI runs every configuration there.

You run the shortest bench of each block at every crossed corner with ``make -j N crossed``. Each run is one
``signoff sim corners/crossed.toml BENCH --corner CORNER --samples 0`` on one core with its own folder under
``build/crossed/``: ``ddb`` and ``pd`` at the corner's own temperature (``--at temp=...``), ``inl`` and
``calibration`` as their rows ask, and ``pd`` only at the sf and fs corners, where the slicers' thresholds move most.
The figures land in ``build/crossed/figures.txt``.

The first table below comes from nine corners run before the configuration was committed, with the detector and
the ``calibration`` bench of that time, as ``signoff sim crossed.toml ...`` with ``-j 1``. Signoff judged the
``ddb`` rows itself. The ``inl`` and ``skew`` rows call for mismatch samples, so signoff judged neither, and their
result below is the nominal value held against the row's limit. Signoff ran every cell on its schematic. The
``calibration`` bench sweeps the trim codes and trims at 27 C and 1.20 V with the corner's models, then measures
``skew_ps`` at the corner's own supply and temperature. Its ``step_min_ps``, ``step_max_ps`` and
``skew_untrimmed_ps`` come from that sweep and are shown without a limit, so corners that differ only in supply or
temperature show the same three values.

.. list-table::
   :header-rows: 1
   :widths: 14 18 12 8 7 41

   * - Corner
     - Figure
     - Limit
     - Value
     - Result
     - Run (command, start)
   * - ``ss_1p14V_85C``
     - ``ddb.step_max_ps``
     - at most 3.5 ps
     - 1.956
     - met
     - ``signoff sim crossed.toml ddb --corner ss_1p14V_85C --samples 0 --at temp=85 -j 1``, 2026-12-20 12:15 UTC
   * - ``ss_1p14V_85C``
     - ``ddb.step_min_ps``
     - at least 0 ps
     - 1.7728
     - met
     - ``signoff sim crossed.toml ddb --corner ss_1p14V_85C --samples 0 --at temp=85 -j 1``, 2026-12-20 12:15 UTC
   * - ``ss_1p14V_85C``
     - ``ddb.range_ps``
     - at least 24 ps
     - 28.002
     - met
     - ``signoff sim crossed.toml ddb --corner ss_1p14V_85C --samples 0 --at temp=85 -j 1``, 2026-12-20 12:15 UTC
   * - ``ss_1p14V_85C``
     - ``inl.inl_lsb``
     - at most 0.5 LSB
     - 0.0047
     - met
     - ``signoff sim crossed.toml inl --corner ss_1p14V_85C --samples 0 -j 1``, 2026-12-20 12:16 UTC
   * - ``ss_1p14V_85C``
     - ``calibration.skew_ps``
     - at most 5 ps
     - 1.913
     - met
     - ``signoff sim crossed.toml calibration --corner ss_1p14V_85C --samples 0 -j 1``, 2026-12-20 12:18 UTC
   * - ``ss_1p14V_85C``
     - ``calibration.skew_untrimmed_ps``
     - none
     - 0.828
     - shown
     - ``signoff sim crossed.toml calibration --corner ss_1p14V_85C --samples 0 -j 1``, 2026-12-20 12:18 UTC
   * - ``ss_1p14V_85C``
     - ``calibration.step_min_ps``
     - none
     - 1.345
     - shown
     - ``signoff sim crossed.toml calibration --corner ss_1p14V_85C --samples 0 -j 1``, 2026-12-20 12:18 UTC
   * - ``ss_1p14V_85C``
     - ``calibration.step_max_ps``
     - none
     - 2.1
     - shown
     - ``signoff sim crossed.toml calibration --corner ss_1p14V_85C --samples 0 -j 1``, 2026-12-20 12:18 UTC
   * - ``ff_1p14V_85C``
     - ``ddb.step_max_ps``
     - at most 3.5 ps
     - 1.894
     - met
     - ``signoff sim crossed.toml ddb --corner ff_1p14V_85C --samples 0 --at temp=85 -j 1``, 2026-12-20 12:12 UTC
   * - ``ff_1p14V_85C``
     - ``ddb.step_min_ps``
     - at least 0 ps
     - 1.8037
     - met
     - ``signoff sim crossed.toml ddb --corner ff_1p14V_85C --samples 0 --at temp=85 -j 1``, 2026-12-20 12:12 UTC
   * - ``ff_1p14V_85C``
     - ``ddb.range_ps``
     - at least 24 ps
     - 27.771
     - met
     - ``signoff sim crossed.toml ddb --corner ff_1p14V_85C --samples 0 --at temp=85 -j 1``, 2026-12-20 12:12 UTC
   * - ``ff_1p14V_85C``
     - ``inl.inl_lsb``
     - at most 0.5 LSB
     - 0.0024
     - met
     - ``signoff sim crossed.toml inl --corner ff_1p14V_85C --samples 0 -j 1``, 2026-12-20 12:16 UTC
   * - ``ff_1p14V_85C``
     - ``calibration.skew_ps``
     - at most 5 ps
     - 0.236
     - met
     - ``signoff sim crossed.toml calibration --corner ff_1p14V_85C --samples 0 -j 1``, 2026-12-20 12:18 UTC
   * - ``ff_1p14V_85C``
     - ``calibration.skew_untrimmed_ps``
     - none
     - 0.277
     - shown
     - ``signoff sim crossed.toml calibration --corner ff_1p14V_85C --samples 0 -j 1``, 2026-12-20 12:18 UTC
   * - ``ff_1p14V_85C``
     - ``calibration.step_min_ps``
     - none
     - 1.771
     - shown
     - ``signoff sim crossed.toml calibration --corner ff_1p14V_85C --samples 0 -j 1``, 2026-12-20 12:18 UTC
   * - ``ff_1p14V_85C``
     - ``calibration.step_max_ps``
     - none
     - 2.2
     - shown
     - ``signoff sim crossed.toml calibration --corner ff_1p14V_85C --samples 0 -j 1``, 2026-12-20 12:18 UTC
   * - ``ff_1p26V_m40C``
     - ``ddb.step_max_ps``
     - at most 3.5 ps
     - 1.7555
     - met
     - ``signoff sim crossed.toml ddb --corner ff_1p26V_m40C --samples 0 --at temp=-40 -j 1``, 2026-12-20 12:12 UTC
   * - ``ff_1p26V_m40C``
     - ``ddb.step_min_ps``
     - at least 0 ps
     - 1.6973
     - met
     - ``signoff sim crossed.toml ddb --corner ff_1p26V_m40C --samples 0 --at temp=-40 -j 1``, 2026-12-20 12:12 UTC
   * - ``ff_1p26V_m40C``
     - ``ddb.range_ps``
     - at least 24 ps
     - 25.753
     - met
     - ``signoff sim crossed.toml ddb --corner ff_1p26V_m40C --samples 0 --at temp=-40 -j 1``, 2026-12-20 12:12 UTC
   * - ``ff_1p26V_m40C``
     - ``inl.inl_lsb``
     - at most 0.5 LSB
     - 0.0021
     - met
     - ``signoff sim crossed.toml inl --corner ff_1p26V_m40C --samples 0 -j 1``, 2026-12-20 12:16 UTC
   * - ``ff_1p26V_m40C``
     - ``calibration.skew_ps``
     - at most 5 ps
     - 0.628
     - met
     - ``signoff sim crossed.toml calibration --corner ff_1p26V_m40C --samples 0 -j 1``, 2026-12-20 12:22 UTC
   * - ``ff_1p26V_m40C``
     - ``calibration.skew_untrimmed_ps``
     - none
     - 0.277
     - shown
     - ``signoff sim crossed.toml calibration --corner ff_1p26V_m40C --samples 0 -j 1``, 2026-12-20 12:22 UTC
   * - ``ff_1p26V_m40C``
     - ``calibration.step_min_ps``
     - none
     - 1.771
     - shown
     - ``signoff sim crossed.toml calibration --corner ff_1p26V_m40C --samples 0 -j 1``, 2026-12-20 12:22 UTC
   * - ``ff_1p26V_m40C``
     - ``calibration.step_max_ps``
     - none
     - 2.2
     - shown
     - ``signoff sim crossed.toml calibration --corner ff_1p26V_m40C --samples 0 -j 1``, 2026-12-20 12:22 UTC
   * - ``sf_1p14V_m40C``
     - ``ddb.step_max_ps``
     - at most 3.5 ps
     - 1.6957
     - met
     - ``signoff sim crossed.toml ddb --corner sf_1p14V_m40C --samples 0 --at temp=-40 -j 1``, 2026-12-20 12:13 UTC
   * - ``sf_1p14V_m40C``
     - ``ddb.step_min_ps``
     - at least 0 ps
     - 1.6382
     - met
     - ``signoff sim crossed.toml ddb --corner sf_1p14V_m40C --samples 0 --at temp=-40 -j 1``, 2026-12-20 12:13 UTC
   * - ``sf_1p14V_m40C``
     - ``ddb.range_ps``
     - at least 24 ps
     - 24.981
     - met
     - ``signoff sim crossed.toml ddb --corner sf_1p14V_m40C --samples 0 --at temp=-40 -j 1``, 2026-12-20 12:13 UTC
   * - ``sf_1p14V_m40C``
     - ``inl.inl_lsb``
     - at most 0.5 LSB
     - 0.0028
     - met
     - ``signoff sim crossed.toml inl --corner sf_1p14V_m40C --samples 0 -j 1``, 2026-12-20 12:16 UTC
   * - ``sf_1p14V_m40C``
     - ``calibration.skew_ps``
     - at most 5 ps
     - 0.99
     - met
     - ``signoff sim crossed.toml calibration --corner sf_1p14V_m40C --samples 0 -j 1``, 2026-12-20 12:23 UTC
   * - ``sf_1p14V_m40C``
     - ``calibration.skew_untrimmed_ps``
     - none
     - 0.039
     - shown
     - ``signoff sim crossed.toml calibration --corner sf_1p14V_m40C --samples 0 -j 1``, 2026-12-20 12:23 UTC
   * - ``sf_1p14V_m40C``
     - ``calibration.step_min_ps``
     - none
     - 1.699
     - shown
     - ``signoff sim crossed.toml calibration --corner sf_1p14V_m40C --samples 0 -j 1``, 2026-12-20 12:23 UTC
   * - ``sf_1p14V_m40C``
     - ``calibration.step_max_ps``
     - none
     - 2.138
     - shown
     - ``signoff sim crossed.toml calibration --corner sf_1p14V_m40C --samples 0 -j 1``, 2026-12-20 12:23 UTC
   * - ``sf_1p14V_85C``
     - ``ddb.step_max_ps``
     - at most 3.5 ps
     - 1.911
     - met
     - ``signoff sim crossed.toml ddb --corner sf_1p14V_85C --samples 0 --at temp=85 -j 1``, 2026-12-20 12:13 UTC
   * - ``sf_1p14V_85C``
     - ``ddb.step_min_ps``
     - at least 0 ps
     - 1.7965
     - met
     - ``signoff sim crossed.toml ddb --corner sf_1p14V_85C --samples 0 --at temp=85 -j 1``, 2026-12-20 12:13 UTC
   * - ``sf_1p14V_85C``
     - ``ddb.range_ps``
     - at least 24 ps
     - 27.77
     - met
     - ``signoff sim crossed.toml ddb --corner sf_1p14V_85C --samples 0 --at temp=85 -j 1``, 2026-12-20 12:13 UTC
   * - ``sf_1p14V_85C``
     - ``inl.inl_lsb``
     - at most 0.5 LSB
     - 0.0038
     - met
     - ``signoff sim crossed.toml inl --corner sf_1p14V_85C --samples 0 -j 1``, 2026-12-20 12:17 UTC
   * - ``sf_1p14V_85C``
     - ``calibration.skew_ps``
     - at most 5 ps
     - 1.359
     - met
     - ``signoff sim crossed.toml calibration --corner sf_1p14V_85C --samples 0 -j 1``, 2026-12-20 12:28 UTC
   * - ``sf_1p14V_85C``
     - ``calibration.skew_untrimmed_ps``
     - none
     - 0.039
     - shown
     - ``signoff sim crossed.toml calibration --corner sf_1p14V_85C --samples 0 -j 1``, 2026-12-20 12:28 UTC
   * - ``sf_1p14V_85C``
     - ``calibration.step_min_ps``
     - none
     - 1.699
     - shown
     - ``signoff sim crossed.toml calibration --corner sf_1p14V_85C --samples 0 -j 1``, 2026-12-20 12:28 UTC
   * - ``sf_1p14V_85C``
     - ``calibration.step_max_ps``
     - none
     - 2.138
     - shown
     - ``signoff sim crossed.toml calibration --corner sf_1p14V_85C --samples 0 -j 1``, 2026-12-20 12:28 UTC
   * - ``fs_1p14V_m40C``
     - ``ddb.step_max_ps``
     - at most 3.5 ps
     - 1.7946
     - met
     - ``signoff sim crossed.toml ddb --corner fs_1p14V_m40C --samples 0 --at temp=-40 -j 1``, 2026-12-20 12:14 UTC
   * - ``fs_1p14V_m40C``
     - ``ddb.step_min_ps``
     - at least 0 ps
     - 1.7478
     - met
     - ``signoff sim crossed.toml ddb --corner fs_1p14V_m40C --samples 0 --at temp=-40 -j 1``, 2026-12-20 12:14 UTC
   * - ``fs_1p14V_m40C``
     - ``ddb.range_ps``
     - at least 24 ps
     - 26.542
     - met
     - ``signoff sim crossed.toml ddb --corner fs_1p14V_m40C --samples 0 --at temp=-40 -j 1``, 2026-12-20 12:14 UTC
   * - ``fs_1p14V_m40C``
     - ``inl.inl_lsb``
     - at most 0.5 LSB
     - 0.0025
     - met
     - ``signoff sim crossed.toml inl --corner fs_1p14V_m40C --samples 0 -j 1``, 2026-12-20 12:17 UTC
   * - ``fs_1p14V_m40C``
     - ``calibration.skew_ps``
     - at most 5 ps
     - 0.863
     - met
     - ``signoff sim crossed.toml calibration --corner fs_1p14V_m40C --samples 0 -j 1``, 2026-12-20 12:29 UTC
   * - ``fs_1p14V_m40C``
     - ``calibration.skew_untrimmed_ps``
     - none
     - 0.29
     - shown
     - ``signoff sim crossed.toml calibration --corner fs_1p14V_m40C --samples 0 -j 1``, 2026-12-20 12:29 UTC
   * - ``fs_1p14V_m40C``
     - ``calibration.step_min_ps``
     - none
     - 1.759
     - shown
     - ``signoff sim crossed.toml calibration --corner fs_1p14V_m40C --samples 0 -j 1``, 2026-12-20 12:29 UTC
   * - ``fs_1p14V_m40C``
     - ``calibration.step_max_ps``
     - none
     - 2.15
     - shown
     - ``signoff sim crossed.toml calibration --corner fs_1p14V_m40C --samples 0 -j 1``, 2026-12-20 12:29 UTC
   * - ``fs_1p14V_85C``
     - ``ddb.step_max_ps``
     - at most 3.5 ps
     - 1.9976
     - met
     - ``signoff sim crossed.toml ddb --corner fs_1p14V_85C --samples 0 --at temp=85 -j 1``, 2026-12-20 12:14 UTC
   * - ``fs_1p14V_85C``
     - ``ddb.step_min_ps``
     - at least 0 ps
     - 1.854
     - met
     - ``signoff sim crossed.toml ddb --corner fs_1p14V_85C --samples 0 --at temp=85 -j 1``, 2026-12-20 12:14 UTC
   * - ``fs_1p14V_85C``
     - ``ddb.range_ps``
     - at least 24 ps
     - 28.91
     - met
     - ``signoff sim crossed.toml ddb --corner fs_1p14V_85C --samples 0 --at temp=85 -j 1``, 2026-12-20 12:14 UTC
   * - ``fs_1p14V_85C``
     - ``inl.inl_lsb``
     - at most 0.5 LSB
     - 0.0026
     - met
     - ``signoff sim crossed.toml inl --corner fs_1p14V_85C --samples 0 -j 1``, 2026-12-20 12:17 UTC
   * - ``fs_1p14V_85C``
     - ``calibration.skew_ps``
     - at most 5 ps
     - 1.133
     - met
     - ``signoff sim crossed.toml calibration --corner fs_1p14V_85C --samples 0 -j 1``, 2026-12-20 12:34 UTC
   * - ``fs_1p14V_85C``
     - ``calibration.skew_untrimmed_ps``
     - none
     - 0.29
     - shown
     - ``signoff sim crossed.toml calibration --corner fs_1p14V_85C --samples 0 -j 1``, 2026-12-20 12:34 UTC
   * - ``fs_1p14V_85C``
     - ``calibration.step_min_ps``
     - none
     - 1.759
     - shown
     - ``signoff sim crossed.toml calibration --corner fs_1p14V_85C --samples 0 -j 1``, 2026-12-20 12:34 UTC
   * - ``fs_1p14V_85C``
     - ``calibration.step_max_ps``
     - none
     - 2.15
     - shown
     - ``signoff sim crossed.toml calibration --corner fs_1p14V_85C --samples 0 -j 1``, 2026-12-20 12:34 UTC
   * - ``ss_1p14V_m40C_bcs``
     - ``ddb.step_max_ps``
     - at most 3.5 ps
     - 1.7266
     - met
     - ``signoff sim crossed.toml ddb --corner ss_1p14V_m40C_bcs --samples 0 --at temp=-40 -j 1``, 2026-12-20 12:15 UTC
   * - ``ss_1p14V_m40C_bcs``
     - ``ddb.step_min_ps``
     - at least 0 ps
     - 1.6342
     - met
     - ``signoff sim crossed.toml ddb --corner ss_1p14V_m40C_bcs --samples 0 --at temp=-40 -j 1``, 2026-12-20 12:15 UTC
   * - ``ss_1p14V_m40C_bcs``
     - ``ddb.range_ps``
     - at least 24 ps
     - 25.2
     - met
     - ``signoff sim crossed.toml ddb --corner ss_1p14V_m40C_bcs --samples 0 --at temp=-40 -j 1``, 2026-12-20 12:15 UTC
   * - ``ss_1p14V_m40C_bcs``
     - ``inl.inl_lsb``
     - at most 0.5 LSB
     - 0.0029
     - met
     - ``signoff sim crossed.toml inl --corner ss_1p14V_m40C_bcs --samples 0 -j 1``, 2026-12-20 12:17 UTC
   * - ``ss_1p14V_m40C_bcs``
     - ``calibration.skew_ps``
     - at most 5 ps
     - 0.168
     - met
     - ``signoff sim crossed.toml calibration --corner ss_1p14V_m40C_bcs --samples 0 -j 1``, 2026-12-20 12:34 UTC
   * - ``ss_1p14V_m40C_bcs``
     - ``calibration.skew_untrimmed_ps``
     - none
     - 0.837
     - shown
     - ``signoff sim crossed.toml calibration --corner ss_1p14V_m40C_bcs --samples 0 -j 1``, 2026-12-20 12:34 UTC
   * - ``ss_1p14V_m40C_bcs``
     - ``calibration.step_min_ps``
     - none
     - 1.651
     - shown
     - ``signoff sim crossed.toml calibration --corner ss_1p14V_m40C_bcs --samples 0 -j 1``, 2026-12-20 12:34 UTC
   * - ``ss_1p14V_m40C_bcs``
     - ``calibration.step_max_ps``
     - none
     - 2.224
     - shown
     - ``signoff sim crossed.toml calibration --corner ss_1p14V_m40C_bcs --samples 0 -j 1``, 2026-12-20 12:34 UTC
   * - ``ff_1p26V_85C_wcs``
     - ``ddb.step_max_ps``
     - at most 3.5 ps
     - 1.8422
     - met
     - ``signoff sim crossed.toml ddb --corner ff_1p26V_85C_wcs --samples 0 --at temp=85 -j 1``, 2026-12-20 12:15 UTC
   * - ``ff_1p26V_85C_wcs``
     - ``ddb.step_min_ps``
     - at least 0 ps
     - 1.7609
     - met
     - ``signoff sim crossed.toml ddb --corner ff_1p26V_85C_wcs --samples 0 --at temp=85 -j 1``, 2026-12-20 12:15 UTC
   * - ``ff_1p26V_85C_wcs``
     - ``ddb.range_ps``
     - at least 24 ps
     - 27.002
     - met
     - ``signoff sim crossed.toml ddb --corner ff_1p26V_85C_wcs --samples 0 --at temp=85 -j 1``, 2026-12-20 12:15 UTC
   * - ``ff_1p26V_85C_wcs``
     - ``inl.inl_lsb``
     - at most 0.5 LSB
     - 0.002
     - met
     - ``signoff sim crossed.toml inl --corner ff_1p26V_85C_wcs --samples 0 -j 1``, 2026-12-20 12:17 UTC
   * - ``ff_1p26V_85C_wcs``
     - ``calibration.skew_ps``
     - at most 5 ps
     - 1.837
     - met
     - ``signoff sim crossed.toml calibration --corner ff_1p26V_85C_wcs --samples 0 -j 1``, 2026-12-20 12:39 UTC
   * - ``ff_1p26V_85C_wcs``
     - ``calibration.skew_untrimmed_ps``
     - none
     - 0.257
     - shown
     - ``signoff sim crossed.toml calibration --corner ff_1p26V_85C_wcs --samples 0 -j 1``, 2026-12-20 12:39 UTC
   * - ``ff_1p26V_85C_wcs``
     - ``calibration.step_min_ps``
     - none
     - 1.802
     - shown
     - ``signoff sim crossed.toml calibration --corner ff_1p26V_85C_wcs --samples 0 -j 1``, 2026-12-20 12:39 UTC
   * - ``ff_1p26V_85C_wcs``
     - ``calibration.step_max_ps``
     - none
     - 2.148
     - shown
     - ``signoff sim crossed.toml calibration --corner ff_1p26V_85C_wcs --samples 0 -j 1``, 2026-12-20 12:39 UTC

Delay buffer and array at sf and fs, 1.26 V
-------------------------------------------

These ran with ``make crossed`` targets on 2026-12-20 (``build/crossed/CORNER/ddb.log`` and ``inl.log``, 22:25 to
22:27 UTC), on the committed configuration, without mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``ddb.step_max_ps`` (at most 3.5)
     - ``ddb.step_min_ps`` (at least 0)
     - ``ddb.range_ps`` (at least 24)
     - ``inl.inl_lsb`` (at most 0.5)
   * - ``sf_1p26V_m40C``
     - 1.639
     - 1.603
     - 24.262
     - 0.0025
   * - ``sf_1p26V_85C``
     - 1.833
     - 1.734
     - 26.697
     - 0.0024
   * - ``fs_1p26V_m40C``
     - 1.801
     - 1.743
     - 26.449
     - 0.0023
   * - ``fs_1p26V_85C``
     - 1.929
     - 1.860
     - 28.416
     - 0.0021

Every figure meets its limit. The buffer's range at ``sf_1p26V_m40C`` keeps only 0.26 ps of margin, the least of
any corner run so far. Its cause was not analysed.

Detector at sf and fs
---------------------

``pd`` ran with the capacitor-coupled detector at the corner's own temperature, without mismatch, by ``make crossed``
targets on 2026-12-21 (``build/crossed/CORNER/pd.log``). The cycle counts are judged by the ``pd_lead`` and ``pd_lag``
limits of 200 cycles. The flip points come from the real-cell cases with the couplings started settled, and the plan's
targets for them are 1.5 ps from zero and 0.7 ps between B and a thermometer step. The sf runs and ``fs_1p14V_85C``
finished 00:32 to 00:43 UTC with ``pd_swap`` rising at 4.95 ns in the flip-point cases; the other three fs runs
finished 03:51 to 03:52 UTC with the committed 4.65 ns (``doc/failures.rst``).

.. list-table::
   :header-rows: 1

   * - Corner
     - ``lead_cycles``
     - ``lag_cycles``
     - ``mixed_lag_cycles``
     - ``flip_thermometer_ps``
     - ``flip_binary_ps``
     - B less thermometer (ps)
     - ``thermometer_mv_per_ps``
     - ``startup_ns``
   * - ``sf_1p14V_m40C``
     - 23
     - 0
     - 0
     - -0.801
     - -1.529
     - -0.728
     - 4.32
     - 114.6
   * - ``sf_1p14V_85C``
     - 29
     - 0
     - 0
     - -2.040
     - -3.066
     - -1.026
     - 3.79
     - 67.8
   * - ``sf_1p26V_m40C``
     - 23
     - 0
     - 0
     - -0.838
     - -1.037
     - -0.199
     - 4.61
     - 135.3
   * - ``sf_1p26V_85C``
     - 25
     - 0
     - 0
     - -1.749
     - -2.188
     - -0.439
     - 4.29
     - 76.6
   * - ``fs_1p14V_85C``
     - 25
     - 0
     - 0
     - -1.839
     - -3.064
     - -1.225
     - 3.64
     - 70.7
   * - ``fs_1p14V_m40C``
     - 21
     - 0
     - 0
     - -1.067
     - -1.976
     - -0.909
     - 3.93
     - 135.0
   * - ``fs_1p26V_m40C``
     - 21
     - 0
     - 0
     - -1.089
     - -1.384
     - -0.295
     - 4.39
     - 135.3
   * - ``fs_1p26V_85C``
     - 23
     - 0
     - 0
     - -2.249
     - -2.849
     - -0.600
     - 4.11
     - 80.7

The detector decides every case in 29 cycles or fewer at these corners. The flip points miss their targets at the
hot corners (thermometer step 1.7 ps to 2.2 ps from zero, B up to 1.2 ps from it) and at ``fs_1p14V_m40C`` (B 0.9 ps
from the thermometer step), as at the slow signoff corner, and the start-up reaches 135 ns at -40 C, within the
logic's 160 ns wait.

Not run
-------

- ``dac``, ``power`` and ``trim_loop`` at any crossed corner, and ``pd`` at the ss and ff crossings.
- ``calibration`` with the capacitor-coupled detector and the flip points measured in its own run.
- Mismatch samples: every run here is nominal, so the ``inl`` row's 10 samples and the ``skew`` row's 5 were not
  run at these corners.
- ``ddb`` at the other temperatures of its row's ``at`` list; each corner ran at its own temperature only.
- ``calibration.sfdr_dbc`` and ``calibration.trim_gain_db``: the bench prints neither.
- The signoff corners themselves, and any layout or extracted view.
