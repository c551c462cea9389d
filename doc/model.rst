Macro model
===========

The real-number model (``model/sulvane_dac_model.sv``) stands in for the cells, the array, the output load and the
detector wherever a record is too long for the transistors: the 4096-sample spectrum, the calibration search and the
logic bench. It is plain SystemVerilog that Icarus compiles with ``-g2012``, and it takes its numbers from a parameter
file that the block simulations of each corner and sample write.

Operation
---------

On each rising edge of ``clk`` every cell takes its data, as the cells' flip-flops do on their group clock. A cell
whose data changes steps its own current at an instant after that edge, which is its group's rising or falling
instant at the group's trim code at that edge. Rising and falling instants are kept apart, because their difference
is what makes the even-order spurs. The four binary cells share the timing of group B, and MSB0 drives the replica,
never the output.

A cell whose data is 1 holds its switch's ``gate_n`` high (the latch's ``gate_n`` follows the data and ``gate_p``
its complement), so its current flows through ``outn`` and raises v(outp) - v(outn). The output is the sum of the
converting cells' currents, each counted positive when its data is 1 and negative when it is 0, through one pole of
R = ``load_ohm`` and C = ``capacitance_ff`` on each output. Between steps the difference relaxes exponentially towards
R times that sum, and the model solves it exactly at every step, so ``output_at(t)`` gives the output at any instant
with no time step. The ``out`` port is refreshed every ``UPDATE_NS`` (31.25 ps by default, and not at all when it is 0).

Every converting cell that switches on an edge is moved by the same amount, ``step_timing`` times the size of that
edge's output step less ``step_reference``. The instants are timed on one group's step (about 25 mV), and a large
step of the whole macro crosses earlier (the groups, tree and extracted array at typical in run J: 6.66 ps a volt). That
makes a third harmonic, which delays alone never do.

The detector is active while ``pd_en`` is high and ``pd_reset`` low. On each edge on which MSB0 and converting cells
switch together, all in one direction, it takes the current-weighted mean instant of those cells less MSB0's instant.
It counts rising transitions while ``pd_swap`` is low and falling ones while it is high, and ``pd_lead`` is 1 while
the mean of everything counted since ``pd_reset`` fell lies below the flip point (``flip binary`` while ``pd_binary``
is high, else ``flip thermometer``). Like the real readout, ``pd_lead`` rests at 0 during reset and until the first
edge is counted.

Note that the calibration logic reads ``pd_lead`` through two synchroniser stages after the second half of the
window, while ``pd_swap`` is still high. The decision therefore weighs 50 rising edges against 60 falling ones, so a
group whose two transitions differ by D is trimmed 0.045 D away from their average.

Parameter file
--------------

The file holds one item a line, and ``#`` starts a comment. Instants are in picoseconds after the ``clk`` edge on
which the cells take the data, and each must be positive.

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
   * - ``load_ohm 25``
     - load resistance on each output
   * - ``capacitance_ff 920.4``
     - capacitance on each output, from an AC run of the extracted array with its terminations, pad and bias
   * - ``current CELL MICROAMPS``
     - current of each of the 20 cells (``t1`` to ``t15``, ``b0`` to ``b3``, ``m0``)
   * - ``rise GROUP CODE PICOSECONDS``
     - instant of the group's 0 to 1 transition at that trim code (``t1`` to ``t15``, ``b``, ``m0``)
   * - ``fall GROUP CODE PICOSECONDS``
     - instant of its 1 to 0 transition
   * - ``step_timing PS_PER_VOLT REFERENCE_MV``
     - shift of every switching cell for each volt of output step beyond the reference step
   * - ``flip thermometer PICOSECONDS``
     - detector flip point for T1 to T15
   * - ``flip binary PICOSECONDS``
     - detector flip point for B

Every item but the instants is required exactly once. A (group, code) instant may be left out where it was not
measured, and the run stops with ``$fatal`` only if the model needs it. A garbled, repeated or unknown line also stops
the run.

Programs
--------

``make all`` compiles two programs into ``build/vvp``. You normally run them through ``sulvane/model.py``.

.. list-table::
   :header-rows: 1

   * - Program
     - Plusargs
     - Output
   * - ``calibration_model.vvp``
     - ``+parameters=`` file, ``+codes=`` file to write
     - the final code of each group as lines of group and code, and a line with the windows, MSB0's code and
       ``cal_error``; it fails after 500,000 ``cal_clk`` cycles without ``cal_done``
   * - ``model_record.vvp``
     - ``+parameters=``, ``+trim=`` (17 lines of group and code), ``+data=`` (one code from 0 to 255 a line),
       ``+record=`` file to write, ``+points=`` a clock period
     - the second of two passes of the data codes, one value of v(outp) - v(outn) in volts a line

The search program runs ``rtl/sulvane_logic.sv`` with ``clk`` at 1 GHz and ``cal_clk`` at 100 MHz, the latter a
quarter period behind so that ``pd_swap`` never changes on a ``clk`` edge. The record program decodes the data with
``rtl/sulvane_frontend.sv`` and checks on every recorded cycle that the cells hold the expected code.

Python functions
----------------

.. list-table::
   :header-rows: 1

   * - Function
     - Result
   * - ``write_parameters(path, parameters)``
     - the parameter file, leaving out NaN instants
   * - ``search(folder, parameters)``
     - the 17 final codes and ``cal_error``
   * - ``record(folder, parameters, trim_codes, data_codes, points_per_period=32, name="record")``
     - one settled period, ``len(data_codes) * points_per_period`` points in volts
   * - ``sine_sfdr(folder, parameters, trim_codes, samples, signal_bin, name)``
     - SFDR in dBc over the first Nyquist zone, as the ``dac`` bench judges its sine

Each function raises ``WaveformError`` when a program fails or its output is missing or garbled. A 4096-sample record
at 32 points a period takes 3.4 to 5.1 CPU seconds, and a full search about 5 CPU seconds.

Limits
------

The step timing is one slope for both directions. Measured apart, rising steps moved by 3.8 ps a volt and falling
ones by 9.5, but that difference made a second harmonic of -53 dBc on the typical 64-sample sine, where the
transistors show -68 dBc, so only the mean is kept. With it the model's third harmonic on that record reads about
-56 dBc against the transistors' -51.8 dBc, so some of its cause is still missing (``doc/failures.rst``).

The model holds no cell output impedance, so it shows no INL from the output swing. It has no glitch, charge
injection or clock feedthrough, and a cell's instant depends only on its group's code and the direction of the
transition, not on the neighbouring cells' data. The detector has no offset, start-up or gain error beyond its two
flip points, and its ``pd_lead`` follows each counted edge at once.
