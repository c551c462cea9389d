Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and a second
review of the plan added three more cases (R10 to R12). The first cut was reviewed with its netlists, benches and CI
waveforms, and the rows F1 to F6 below come from that review, with F7 to F11 from the second review of the plan. The
macro with its array drawn and extracted was reviewed with a clean-clone CI run (CI-3), which gave G1 to G10, and the
revised plan for the detector and the trim once more, which gave P1 to P5. H1 came from a run of the detector on the
whole macro's real cells. Each row gives the failing case, its severity, the fix, and the test or run that covers
it. A run named "not built yet" has an entry in ``signoff/pending``.
Run C (2026-12-20) and runs F, G, H and I (2026-12-21) are CI runs of ``.ci/run`` on a clean clone, as the README
names them.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - While the binary group B is measured, 16 LSB of thermometer current sit on one side against B's 15, so the
       differential output toggles between -0.8 mV and -24.3 mV and never crosses zero. B would run to a rail.
     - Detector inputs are AC-coupled through MIM capacitors and each amplifier slices at the mean of its own
       waveform. The coupling settles while ``pd_reset`` is held after a group change. B rests at 0111 while a
       thermometer group is measured.
     - ``pd`` bench: ``lead_cycles`` and ``lag_cycles`` are the worse of a thermometer step and B's step with its
       imbalance. ``calibration`` bench trims B with the others.
   * - R2
     - serious
     - A detector that integrates rising edges only aligns one transition, while skew is the mean of both. Chains
       that take both edges cancel a pure delay.
     - ``pd_swap`` selects which transition the rising edges stand for, and the logic integrates half of each
       window in each polarity without a reset between.
     - ``pd`` bench prints ``mixed_lag_cycles`` (rising transition 6 ps late, falling on time, must read lag).
       ``calibration.skew_ps`` uses the mean of both transitions.
   * - R3
     - serious
     - The front end's clock-to-output plus decoder and multiplexer exceed the cycle at the slow Liberty corner,
       and the group clock can arrive after new data at the fast corner.
     - The last register rank follows the decoder and multiplexer. Cells sample a full cycle later on their group
       clock. The flow gets output delays from the tree and buffer delay at codes 15 and 0.
     - ``flow_setup`` and ``flow_hold`` (not built yet). ``power`` bench runs the gate-level front end at typical.
   * - R4
     - serious
     - After the first pass the lowest final code can be 9 or more, so an unsigned MSB0 code wraps.
     - MSB0 moves down by the lowest final code less 2, saturating at 0. Every code saturates. A group left at a
       rail moves MSB0 one code and repeats the pass, at most three times, then ``cal_error``.
     - ``logic`` bench cases (not built yet). The search in ``rtl/sulvane_calibration.sv`` saturates every code.
   * - R5
     - moderate
     - Read at the end of its window, ``pd_lead`` has passed two synchroniser stages, so it was sampled before
       200 cycles.
     - The logic integrates 200 clock cycles and reads 3 ``cal_clk`` cycles later. The detector is designed for
       150 cycles.
     - ``logic`` bench (not built yet). ``trim_loop`` bench runs this window on transistors.
   * - R6
     - moderate
     - A first window that overlaps detector start-up reads lag, and one decision sets the search direction.
     - The logic drives ``pd_en`` and waits the detector's start-up, and takes both codes at the flip once more.
     - ``logic`` bench with a detector model that gives one wrong first decision (not built yet). ``pd`` bench
       prints ``startup_ns``.
   * - R7
     - moderate
     - With every code at 8 and no mismatch, the model and the transistors both sit on the quantisation floor, so a
       model with wrong delays still agrees.
     - The ``agreement`` bench applies a fixed uneven trim pattern near 42 dB SFDR.
     - ``agreement`` row: 1.43 dB at typical (transistors 45.33 dBc, model 43.90 dBc), 0.30 dB with every code at 8
       (run I). ``tests/test_model.py``: the model without delays misses the pattern by 7.7 dB.
   * - R8
     - moderate
     - The CPU budget left out the trim-gain samples and the fault reruns.
     - One ``calibration`` bench makes skew, SFDR and trim gain from one set of block runs. Faults aim at short
       benches.
     - CI wall time in the README.
   * - R9
     - moderate
     - A 10/0.13 um input pair has 4.8 mV offset sigma, about 2 ps on B.
     - Input pairs sized for 1.5 mV sigma or less, with no auto-zero loop.
     - ``signoff sim signoff/sulvane.toml pd --samples 5``.
   * - R10
     - serious
     - A polarity switch ahead of the input amplifiers lets amplifier offset move both transitions the same way,
       so averaging the two halves keeps it. With 1.5 mV sigma on each amplifier a 2-sigma part sees every group
       about 25 ps late, beyond what MSB0 and the trim range can absorb.
     - The polarity switch sits behind the input amplifiers and exchanges their differential outputs, so offset
       advances one transition and delays the other and the two halves cancel it.
     - ``pd`` bench with ``--samples 5`` (not run yet, listed in ``signoff/pending``). The switch sits behind the
       first gain stage in ``sulvane_detector``.
   * - R11
     - serious
     - The ``calibration`` bench decides on measured switching times, so its decisions flip at exactly zero skew,
       while the real detector may flip a few picoseconds away, and differently for a thermometer step and for B.
     - The ``pd`` bench prints the flip point of each step type. The calibration search is to decide with those
       flip points at every corner and sample.
     - ``pd`` bench prints ``flip_thermometer_ps`` and ``flip_binary_ps`` at every corner and temperature. The
       case held: the binary flip point ranges from -6.9 ps to +1.3 ps. Deciding with these flip points in the
       ``calibration`` bench is not built yet.
   * - R12
     - serious
     - Codes found again at every corner hide drift after production trim, because latch and driver skew move with
       supply while the buffer step is set by the fixed ``iref``.
     - The ``calibration`` bench finds the codes at 27 C and 1.20 V for each process corner and mismatch sample,
       keeps them, and measures skew at the corner's own supply and temperature.
     - ``calibration`` bench. The case held: with kept codes the first cut reached 5.8 ps to 9.4 ps at the slow
       corner. After the resizing of F2 it reaches 2.4 ps to 4.7 ps there.
   * - F1
     - serious
     - The bench's front end changed the cell data 0.35 ns after ``clk`` while the group clocks rise 0.37 ns to
       0.48 ns after it, so the flip-flops captured inside their closing window. The sine gave 47.6 dBc at typical
       and 39.0 dBc at the slow corner, with the folded second harmonic largest.
     - The front end launches the cell data from a falling-edge rank after its last rising-edge rank, with no
       logic between. The ``dac`` bench moves the data on the edges of a kit flip-flop toggling on the falling
       clock edge, so the launch carries the corner's clock-to-output delay.
     - ``dac`` at three corners (``convert``, ``data_after_switch_ps``, ``data_before_clock_ps`` over every cell at
       trim codes 0 and 15, and the latency check). The cells' data delay is 0.18 ns at typical, because 0.25 ns
       left the data less than 300 ps before the next group clock.
   * - F5
     - moderate
     - CI took 57 minutes, because the ``dac`` runs started last and ``pd`` cost 14.5 CPU minutes a run.
     - The lock lists the longest benches first. Every bench is held to the CPU table of the plan.
     - CI wall time and CPU time in the README.
   * - F2, F8
     - serious
     - The untrimmed spread of the 17 groups was 11 ps to 28 ps, about 5.7 ps of sigma per group, and the part of
       it after the buffer's code drifted after production trim, which broke the slow corner.
     - Every edge-setting device after the buffer's code was widened, the flip-flop's second clock inverter was
       removed, and the stages on the clock edge are split into four devices, because the kit draws one length
       error for each device. The tree's leaves and branches were enlarged for sharper edges.
     - ``calibration`` at three corners with five samples: ``skew_ps``, ``skew_untrimmed_ps``, ``step_max_ps``
       and ``drift_max_ps``. The spread is 7.4 ps to 12.7 ps in run C, still above the 4.5 ps target
       after three attempts (``doc/failures.rst``, ``signoff/pending``).
   * - F3
     - moderate
     - The switch driver crossed near 0.82 V while the common node sat at 0.45 V to 0.50 V, so both switches
       were nearly off together, and the unit current pulled the common node down at every transition.
     - The driver was resized so that its outputs cross at about 1.05 V at typical (a scratch probe without
       mismatch).
     - ``dac`` at three corners prints ``common_dip_thermometer_mv`` (worst of T1 to T15 and MSB0) and
       ``common_dip_b0_mv`` to ``common_dip_b3_mv``: the fall of each common node below both its settled levels,
       over every transition at trim codes 0 and 15, on the extracted array. Design target 30 mV at the slow
       corner; run C gave 24.8 mV (thermometer) and 18.2 mV to 20.3 mV (binary) there, and 35.9 mV at the fast
       corner. The binary dummies were left as they were, since the binary dips stay below the thermometer cell's.
   * - F4
     - moderate
     - The ``pd`` bench fed the detector ideal ramps, which understated the binary flip-point error.
     - The ``pd`` bench times a real thermometer cell, the binary group and MSB0 on the array (the extracted one
       since the array was drawn), with ``sulvane_load`` and the board load, in both polarities of one detector.
       The ``calibration`` bench does not yet decide with these flip points.
     - ``pd`` at nine points (``flip_thermometer_ps``, ``flip_binary_ps``); ``pd --samples 5``. The targets and
       the detector's offset with mismatch are open (``signoff/pending``).
   * - F6
     - moderate
     - The ``calibration`` bench timed each group behind a one-stage clock branch into a load of its own, so
       neither the macro's clock tree nor the shared outputs reached the skew.
     - The bench builds the macro's clock tree, with each group on its own branch as in the macro, and each
       group's common node and switch gates carry that group's capacitance, read from the extracted array's
       netlist (72 fF to 81 fF on a thermometer common node, 15 fF to 40 fF on a binary one). Each group still
       drives an output load of its own.
     - ``calibration`` (``skew_ps``); the shared outputs are in ``signoff/pending``.
   * - F7
     - serious
     - A falling-edge last rank in the front end would leave the decoder and multiplexer half a cycle, about
       -0.4 ns of setup slack at the slow Liberty corner.
     - The decoder and multiplexer stay between rising-edge ranks; the falling-edge rank follows the last one with
       no logic between (``rtl/sulvane_frontend.sv``), adding half a cycle of latency.
     - ``dac`` fails unless the latency is 5 cycles; ``flow_setup`` is not built yet.
   * - F9
     - serious
     - The CPU budgets sat below the measured rates; real-cell detector cases over 200-cycle windows would cost
       about 35 CPU minutes a point.
     - Real-cell flip points come from short runs that time both amplifiers' edges; the 200-cycle windows use
       ideal steps. The macro's benches simulate the extracted array without its shorted dummy units.
     - CI CPU and wall time in the README.
   * - F10
     - moderate
     - The hold window of the cell data had the wrong sign at the fast Liberty corner.
     - The flow's minimum output delay is the latest previous group clock edge plus the cell's hold time plus
       0.1 ns.
     - ``flow_hold``, not built yet.
   * - F11
     - moderate
     - At the slow corner a cell's data input could toggle during its own switching edge.
     - Each cell's data input has a fixed delay (``sulvane_data_delay``, 0.18 ns at typical).
     - ``dac`` prints ``data_after_switch_ps`` and ``data_before_clock_ps`` over every cell at trim codes 0 and 15
       (see F1).
   * - G1
     - serious
     - The ``calibration`` bench decided the search at exactly zero skew while the detector flips B 0.7 ps to 2.3 ps
       earlier than a thermometer step, and ``benches/calibration_search.sv`` had the flip point's sign reversed in
       its lead test.
     - The bench measures the flip points of the corner's and sample's own detector in its own run, from real cells
       started with the couplings settled (``benches/flip_cases.sp``), prints them, and reads lead when a group's
       switching time less MSB0's is below its flip point. The sign is fixed.
     - ``calibration`` at three corners with five samples in runs F and G (``flip_thermometer_ps``, ``flip_binary_ps``,
       ``skew_ps``); ``tests/test_calibration_search.py`` runs the search on a made-up table with a flip point of
       each sign. ``skew`` misses 5 ps in 5 of 15 samples in run G, where B's flip point lies far from the
       thermometer step's (``signoff/pending``).
   * - G2, P5
     - serious
     - The polarity switch sat between the first pair and its loads, so about 2.1 mV of offset per chain was left,
       and later stages limited on it. 10 of 20 ideal-step detectors in five samples read the wrong sign.
     - Each chain is an input stage and two gain stages, each behind its own coupling capacitor, a differential
       slicer, and a polarity exchange at rail level behind it (``spice/sulvane_detector.spice`` and its leaves).
     - ``pd_lead_mismatch``, ``pd_lag_mismatch``: still missed in samples 1 to 5 at typical after this third attempt
       (run F, ``doc/failures.rst``, ``signoff/pending``). The exchange of whole chains (``pd_chop``) is not built.
   * - G3
     - moderate
     - The ideal steps of the ``pd`` rows were 1.5 times steeper than the macro's outputs.
     - The ideal steps drive 25 ohm into 1040 fF, the capacitance of the extracted outputs.
     - ``pd_lead``, ``pd_lag`` at nine points (run F). The README names what each row simulates.
   * - G4
     - moderate
     - The real-cell flip points used edges 5 ns to 11 ns after the operating point, before the input coupling
       settled.
     - The cases start every coupling of the detector at its settled charge, found from a short first run.
     - One comparison at typical without mismatch (``doc/failures.rst``): edges from 5 ns understated B's difference
       from a thermometer step by 0.4 ps, and the settled start agrees with a 41 ns run within 0.02 ps.
   * - G5
     - moderate
     - The switching-time table and the skew with the final codes differed by up to 0.74 ps per group at typical.
     - The cause was the biases' settling along the code sweep, not the other groups' toggling. The sweep takes off
       the drift of a tracker slice held at code 8.
     - ``calibration.drift_max_ps``: 0.375 ps at typical without mismatch, all in B (``calibration_binary_drift`` in
       ``signoff/pending``).
   * - G6, P4
     - moderate
     - ``power`` left out the macro's clock input and the front end's clock pins, and 27 mW could not be reached
       with the clock path as sized.
     - The kit buffer that drives ``clk`` sits on the measured ``dvdd``. ``doc/clock_path.rst`` gives each clock-path
       device's share of power and of the untrimmed sigma.
     - ``power`` prints ``avdd_mw`` and ``dvdd_mw``. The 27 mW budget is missed by 0.8 mW (``power_budget``).
   * - G7
     - serious
     - A ``dac`` run took 56 to 57 CPU minutes and ``trim_loop`` 60, and CI-3 failed on a time-out.
     - ``dac`` runs three simulations of the whole macro side by side, each under 20 CPU minutes. ``trim_loop`` runs
       its logic on a 200 MHz ``cal_clk`` with 60-cycle windows.
     - Run H: 469.2 CPU minutes and 61.9 minutes in all, ``dac`` 32.8 to 36.8 CPU minutes a corner, ``trim_loop``
       24.0, each time-out at least 1.5 times its run's wall time (README). With the model (run J) CI is over budget: the
       rows' runs took 83 minutes, ``dac`` 42.5 to 47.6 CPU minutes a corner beside the ``agreement`` bench, and a
       ``calibration`` run 12.5 to 15.9, and the ``sfdr`` fault's reruns would add about 48 minutes
       (``cpu_budget``).
   * - G8
     - moderate
     - The crossed corners ran from a configuration kept outside the project, and ``pd`` never ran at sf and fs.
     - ``corners/crossed.toml`` and ``make crossed``, with ``pd`` at the sf and fs corners.
     - ``doc/corners.rst``: ``pd`` at all eight sf and fs crossings, lead 21 to 29 cycles, lag and mixed 0.
   * - G9
     - moderate
     - ``pd.lag_cycles`` was 0 by construction, because the readout rests at lag after reset.
     - Both cases are counted from the integrator against the readout's threshold, measured in the same run, and
       the ideal-step flip points include it.
     - ``pd_lead``, ``pd_lag`` and the mismatch rows (run F).
   * - G10
     - moderate
     - Each ideal-step case drove a detector of its own, so a mismatch sample tested a different part on each sign.
     - One detector for each kind of step meets its lead, lag and (thermometer) mixed case in turn, with alterparam
       and reset keeping the sample's draws.
     - ``pd`` mismatch samples in run F, which print each detector's own flip point.
   * - P1
     - serious
     - The pump and readout sit after the exchange, and the first detector moved its integrator only 1.3 mV per ps
       over a window, so their offset cost about 3.4 ps.
     - Both pump pulses end a common delay after the later edge, and the integrator is larger. A 20 ps to 30 ps
       overlap gave runt pulses with these gates, so the pulses are about 90 ps.
     - ``pd`` prints ``thermometer_mv_per_ps`` and ``binary_mv_per_ps``: 4.5 and 4.0 at typical (run F) against the
       13 of the plan (``detector_sensitivity`` in ``signoff/pending``).
   * - P2
     - serious
     - B's step is 6% smaller than the replica's, which moves B's flip point 1.0 ps to 1.4 ps.
     - A switched 15/16 capacitive divider (``sulvane_divider``) at the reference chain's input while ``pd_binary``
       is high. ``sulvane_calibration`` drives ``pd_binary`` while ``cal_group`` is 16.
     - ``pd.flip_binary_less_thermometer_ps`` at nine points and five samples (run F): 0.10 ps above to 2.43 ps below
       without mismatch, 2.87 ps above to 5.95 ps below in the samples (``detector_flip_points``).
   * - P3
     - serious
     - Real-cell flip points from settled edges would cost 3.3 to 4.8 CPU minutes in every ``calibration`` run.
     - The flip-point cases start from the settled charge and time both transitions in one 9 ns run.
     - ``calibration`` flip-point runs took 2.7 to 4.7 CPU minutes in run F and 3.9 to 6.9 in run J (README).
   * - H1
     - serious
     - On real cells B's 3 ps lead read lag at three corners: the replica tracked corners unlike the outputs, and
       B's softer step read late.
     - Replica half MIM, half gate capacitance; B's edge on the replica in binary mode.
     - ``pd_real_cells``
