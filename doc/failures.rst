Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was made. Figures name the bench and
corner that showed them.

Delay buffer steps at codes 3 to 4 and 7 to 8 too small
--------------------------------------------------------

The first delay buffer drove all four trim loads from trim inverters of one size. The step from code 7 to 8 was
1.6 ps at typical and 0.8 ps at the fast corner (``ddb``), against about 2.2 ps elsewhere. The 8-unit load's
switch node bounced under its own displacement current, so that load added less delay than eight units. Each trim
inverter is now scaled with its bit's weight, and every step lies within 0.15 ps of the others.

Retiming flip-flop slower for one data edge
-------------------------------------------

The first flip-flop's driver crossings for rising and falling data differed by about 14 ps (crossings at 0.94 V and
0.62 V, scratch run at typical). The two slave inputs were taken from master nodes that coupled to each other, so
the slave's kickback reached the opposite side. Each slave input is now driven from its own inverter on a firmly
driven node, and the two edges differ by 0.8 ps.

Switch driver crossing too high
-------------------------------

A first slave pulled one side down and left the other to a cross-coupled PMOS, which was slow. The driver crossing
sat at 1.17 V, so both switches were on together for most of the transition. A differential transmission-gate slave
replaced it, and the crossing is now near 0.82 V at typical.

Binary group clocked later than the one-cell groups
---------------------------------------------------

The binary group's delay buffer drives four cells, the others one. At typical and code 8 the binary group's buffer
was 15.9 ps later, and its switches about 24 ps later, which uses most of the trim range. Every one-cell group now
carries a dummy clock load (``sulvane_clock_dummy``) of three cell clock inputs and their wire.

ddb bench measures failed
-------------------------

``{dvdd}`` is not substituted inside a ``.control`` block, so every measure of the first ``ddb`` deck failed. The
half-supply level is now read from ``v(dvdd)``.

vstarve_p sink out of headroom
------------------------------

The 2u/1u PMOS diode that sets ``vstarve_p`` needs about 0.95 V of source-gate voltage, which leaves its NMOS sink
only 0.19 V to 0.30 V. A cascoded unit sink fell into triode, and a plain 20u/1u sink gave -11% at the slow corner
and +9% at the fast one (bias operating point, scratch runs). The sink is now a 30u/3u pair in weak inversion, fed
from an avdd mirror. It is still within about 7% at the corners only, which the delay buffer's step tolerates.

Internal PMOS mirror headroom
-----------------------------

A 2u/1u internal PMOS mirror in the bias left its NMOS feed 0.18 V of drain-source voltage at the slow corner. Every
internal PMOS mirror is now 8u/1u.

Switch common node too low
--------------------------

A 20u switch in four fingers left the cell's common node at 0.413 V at the slow corner, because narrow fingers raise
the threshold. The cascode kept only 51 mV of margin. The pair is now 24u in two fingers, and the common node sits
at 0.450 V.

INL sweep stalled in gmin stepping
----------------------------------

A ``.dc`` sweep over whole codes fell back to dynamic gmin stepping at most codes and took more than 10 minutes a run
(``inl``, typical). A whole cell flips in one Newton step while ``vsource`` and ``vcascode`` are free, and the gates
of 271 units drag them. The sweep now runs in half codes with driver levels that ramp between whole codes, keeps only
the whole codes, and uses KLU.

Replica capacitor too small
---------------------------

The first replica capacitor left out the drains of 18 switches, about 666 fF against the 782 fF on ``outp``. It is
now sized from an AC run at 1 GHz: 859.4 fF on ``replica_p`` against 859.3 fF on ``outp``.

DAC bench far over its CPU budget
---------------------------------

The first ``dac`` deck ran at about 26 CPU seconds for each simulated nanosecond (typical), so the 345 ns record
needed over two hours. ``tran 2p`` had capped the time step at 2 ps, and the project's gear integration with
reltol 1e-4 took about 1200 Newton iterations per nanosecond over some 1800 PSP devices. The deck now sets a 20 ps
print step, the trapezoidal rule, reltol 1e-3 and KLU, which brought it to about 6 CPU seconds per nanosecond.

Binary group switched about 30 ps late
--------------------------------------

With every cell on the 16-LSB switch pair, the binary group switched at 690 ps against 652 ps to 669 ps for the
thermometer groups (``calibration``, typical, code 8), beyond the trim range, and the search ended in ``cal_error``.
The clock and drivers were on time. The binary cells ran the large pair at one to eight unit currents, so their
common nodes sat up to 160 mV high and slewed slowly (b0 alone was 68 ps late). Each binary cell now has its own
switch leaf (``sulvane_switch_b0`` to ``sulvane_switch_b3``), sized near the thermometer pair's current density,
with tied-off dummy gates that give its driver the thermometer driver's load. The binary group now switches within
0.5 ps of the thermometer mean, and the trimmed skew of the first two mismatch samples is 2.7 ps.

Weighted switches without dummies made the binary group early
-------------------------------------------------------------

Weighted pairs alone made the binary group 19 ps early, because the lighter gate load sped up its drivers. Full-width
tied-off dummies made it 14 ps late, because a gate tied off at vss takes more charge than a switch whose source
follows its gate. The dummies are sized so every driver crosses within 1 ps of a thermometer driver at each corner.

Narrow 1-LSB switch left its common node low
--------------------------------------------

A 1.5u single-finger pair for 1 LSB left its common node at 0.41 V at the slow corner, because a narrow finger needs
more gate voltage. It is now 2u (0.44 V), and the 2-LSB pair 3.5u.

Front end wired to the wrong cells in the DAC bench
---------------------------------------------------

The first ``dac`` run gave 128 ramp reversals, a 349 mV full scale and 10.8 dBc SFDR (typical). The low nibble was
landing on thermometer cells: ``d_cosim`` lists a vector's bits from the most significant down, and the decks listed
them from bit 0 up. Every ``d_cosim`` instance now lists its nodes from the most significant bit down.

Detector input amplifier short of gain
--------------------------------------

A 120u/0.13u input pair loaded its own stage with drain capacitance and gave 15.6 dB at 2 GHz (scratch AC run,
typical). The pair is now 40u/0.39u, the same gate area, so its offset stays near 1.4 mV sigma, with faster later
stages and more current.

Detector pumps overlapped every cycle
-------------------------------------

The pump's complement signal came through four inverters after a slow slicer, so both integrator halves conducted
for about 250 ps each cycle and drooped 10 mV per cycle. The delayed complement is now taken from the sliced signal
itself.

Detector readout stuck in triode
--------------------------------

With its inputs near 1.2 V, the first readout comparator stage sat in triode and never decided. The first stage is
now resistor loaded, and a 3 mV leftover offset was removed by resizing the last stage's current sink.

Binary group's step read 3 ps to 5 ps late by the detector
----------------------------------------------------------

The slicer fired about 85 ps after the zero crossing on a slow 0.3 V swing, so the smaller binary step was read
late. Faster last stages and a slicer trip point below the output's middle brought the binary flip point to -0.8 ps
at typical.

Detectors coupled through the shared bias
-----------------------------------------

In the ``pd`` bench the five detectors shared ``vdetector``, whose 1u/1u diode carried about 3 pF of tail gates and
their switching kick, and the binary flip point moved to -11.5 ps. Each detector now copies ``vdetector`` into its
own local tail and pump bias. The local PMOS diode, first 2u/1u, needed 0.92 V and starved the device below it, and
is now 6u/0.5u.

Floating resistor bodies
------------------------

The kit resistors' default body node (``sub!``) left one floating node per resistor, and the operating point failed
with a singular matrix. Every resistor body is now tied to ``vss``.

pd bench window twice too long
------------------------------

The first ``pd`` deck integrated 200 toggle periods (400 ns) and counted cycles of 2 ns, while the window is 200
clock cycles of 1 ns. It now releases ``pd_reset`` at 80.5 ns, swaps polarity after 100 cycles, ends the window
after 200 and reads 30 ns later, and counts 1 ns cycles.

Detector pumps never fired at 85 C
----------------------------------

At 85 C every ``pd`` case read lead (typical and fast corners). The slicer was one inverter with a fixed trip point
on one side of a resistor-loaded output stage that swung only partway. Hot, the stage's low level (0.549 V) stayed
above the trip point (0.543 V), so both pump stacks were held off. The output stage and inverter slicer are now a
differential-to-rail stage (NMOS pair, PMOS and NMOS mirrors) that flips at the differential zero and swings nearly
rail to rail.

Detector slicer delay follows the step size
-------------------------------------------

The differential-to-rail slicer starts each edge from a rail, and its output current follows the input amplitude,
so its delay follows the step size. The binary group's step is 6% smaller than a thermometer step, so the binary
flip point moves by -0.8 ps to +1.7 ps at four scratch points and by -4.6 ps at the slow corner at 85 C (scratch
runs, final sizing), which breaks the binary lead or lag case at some corners. Resizing only moves the error between
corners. A slicer whose delay does not depend on its input amplitude (limiting stages that saturate first, or a
cross-coupled slicer fed by both outputs) is the next attempt. The affected ``pd`` rows stay in ``signoff/pending``.

The detector was then redesigned (attempt 3 for ``pd_lag``). Its mirror slicer integrated the current difference on
a high-impedance node and still added 1 ps to 1.4 ps per 6% of amplitude behind extra limiting stages (scratch runs
at typical and at the slow corner, 85 C). The input pairs now feed a chain of resistor-loaded stages that limit
(three 10u stages at 1.25 mA), then a 1.2 kohm stage and a 940 ohm drive stage into a 1.5u/1.5u inverter with a dummy
on the other side. An 800 ohm drive stage first left the reference amplifier stuck at the slow corner and 85 C,
because its low level (0.46 V to 0.48 V) sat at the inverter's threshold. The 940 ohm drive reaches 0.31 V to 0.40 V.
``pd_lag`` is now met at all nine points (see the README for the run).

Binary flip point from ideal steps understated the real one
-----------------------------------------------------------

The first detector's binary flip point was -0.8 ps from ideal steps but -3.4 ps from real cells (thermometer +0.15 ps,
scratch run at typical), because the binary step starts later and rises faster than the replica's, and about 80 ps
of linear delay ahead of the slicer weighs that late start. The ``pd`` bench now measures both flip points from real
cells on the array in both polarities of one detector. With the redesigned detector the binary flip point still lies
0.7 ps to 1.7 ps from the thermometer step's at the nine points, and more than 1.5 ps from zero at five of them. Part
of it is the binary edge seen through 40 ps to 90 ps of linear delay (a filter model of recorded outputs gives 0.5 ps
for 40 ps and 1.0 ps for 80 ps), and the rest is the binary group's 6% smaller step and its different common-mode
edge, which the single-ended inverter does not reject. A 2.5 mA first stage gained only 0.1 ps to 0.3 ps. Open.

Detector start-up longer than the pd bench's hold
--------------------------------------------------

The first detector's tail bias took about 35 ns to settle (125 uA into about 5 pF), and its input bias sat at 1.08 V
while powered down, so the binary lag case read lead at the slow corner and 85 C. The tail mirror now carries 500 uA,
a PMOS switch opens the top of the input-bias divider while powered down, and a high-value divider holds the input
bias near its level. Start-up is 20.5 ns to 30.9 ns at the nine points, and the bench releases ``pd_reset`` 40.5 ns
after ``pd_en``.

Detector fails with mismatch (open)
-----------------------------------

In the one mismatch sample that completed (``pd --samples 5`` at typical 27 C and at the slow corner -40 C, sample 1),
the ideal-step 200-cycle windows read the wrong sign (1000 cycles), and one real-cell case read -68 ps in one
polarity and -1.4 ps in the other. The input-referred offset after the polarity switch, including the first stage's
load resistors, is estimated at about 3 mV of sigma, a quarter of the 12.5 mV step, and in that sample it reached
0.2 V at the sixth stage on a 0.5 V swing, which moved one transition by +64 ps and the other by -46 ps. The
polarity swap cancels only the linear part. Coupling inside the chain, an offset-tolerant converter, or larger load
resistors and second pair are the next attempts.

Bias kicked by the cells' first switching
-----------------------------------------

The first ``dac`` run after the wiring fix gave one ramp reversal, a ramp INL of 2.3 LSB and 47.5 dBc SFDR (typical).
The output drifted over the whole ramp: when the flip-flops left their operating-point state at the first clock
edges, every common node fell by 40 mV, which kicked ``vcascode`` down by 19 mV through the cascodes, and
``vsource`` by 0.8 mV. ``vcascode`` was set by one unit current into about 7 pF of cascode gates and ``vsource``
sat behind 2.2 kohm with 20 pF, so both took 40 ns to 50 ns to recover. ``vcascode`` is now made from four unit
currents, ``vsource``'s filter resistor is 0.6 kohm, both lines carry 2 pF MIM capacitors, and the ramp starts 24
cycles into the run instead of 4.

Skew after trim drifts at the slow corner
-----------------------------------------

With the codes found at 27 C and 1.20 V and kept, the skew measured at the slow corner (1.14 V, -40 C) was 5.8 ps to
9.4 ps over five mismatch samples, against 1.9 ps to 2.7 ps at typical and 2.3 ps to 3.3 ps at the fast corner
(``calibration``). The latch and driver delay grows with falling supply and temperature while the buffer's step is
set by the fixed ``iref``, so groups drift apart after production trim, as the second review of the plan predicted
(R12). Not fixed yet. The next attempt is to make the flip-flop and driver delay track between groups (matched
sizing and supply-independent edges) or to give the delay buffers a supply-tracking share of their starving
current. The ``skew`` row stayed in ``signoff/pending`` (attempt 1 of 3).

The second attempt attacked the mismatch itself, since the drift scales with it. A scratch bench of 35 timing groups
on the macro's clock branches (no mismatch gave a spread under 0.01 ps) put the untrimmed sigma per group at 5.7 ps
at typical. The flip-flop carried 5.3 ps of it, 3.4 ps in its first clock inverter (0.6u/0.3u on a slow group clock
edge), and the delay buffer 3.2 ps, mostly in its restoring, drive and output inverters. The kit's mismatch model also
draws a 2 nm length error for each device whatever its width or fingers, so every minimum-length stage on the clock
edge carries about 1.5% of its own delay. The flip-flop lost its second clock inverter (the slave's NMOS gates take
the group clock), and its clock inverter, master output drivers, slave gates and switch driver were widened and split
into four devices each. The buffer's starting switch, drive and output stages were split the same way, its output
stage grew for the heavier cells, its restoring inverter went to 2u/1u, the tree's leaves to ``sg13g2_inv_4`` and its
branches to ``sg13g2_inv_16``, and the dummy clock load to 1.5 times three cells' gates, which brings the binary group
within 0.2 ps of the others at typical without mismatch. A larger restoring inverter and six times the starving current
gave 0.9 ps in the buffer, but cut the code range to 11 ps at the slow corner and -40 C, so the restoring inverter
stays at 2u/1u, where ``ddb_range`` is 25.1 ps there.

With five mismatch samples and the codes kept from 27 C and 1.20 V (``signoff sim`` of ``calibration``, schematic,
2026-12-20), the skew after trim is 1.16 ps to 1.98 ps at typical, 2.42 ps to 4.68 ps at the slow corner and 1.43 ps
to 2.04 ps at the fast corner, so the row is met (attempt 2 of 3). The untrimmed spread is still 8.5 ps to 12.2 ps at
typical (7.5 ps to 12.5 ps over the three corners), about 2.5 ps of sigma per group against the 1.0 ps that the plan
budgets, and the slow corner's 4.68 ps leaves little margin. The buffer's restoring stage is the next target.

Ramp read mid-transition at the slow corner
-------------------------------------------

The ``dac`` bench first read each ramp code 0.85 ns after its clock edge, and reported 15 reversals at the slow
corner and one at typical. The cells switch 0.5 ns to 0.9 ns after the clock edge depending on the corner, so that
fixed instant fell on the transitions at the slow corner. ``sulvane/dac_post.py`` now takes the switching phase
from the sine's zero crossings and reads each code half a period after it, with the latency at which the sampled
sine follows its codes. The ramp then has no reversal at any corner.

Sine below 48 dBc with untrimmed codes
--------------------------------------

With every trim code at 8 and no mismatch, the 64-sample sine at bin 31 gave 47.6 dBc at typical (largest spur at
bin 2, the folded second harmonic), 39.0 dBc at the slow corner and 51.6 dBc at the fast corner (``dac``), against
about 55 dB of quantisation floor for this record. An even-order spur points at the difference between rising and
falling switching of the cells, or at the systematic skew between groups that code 8 leaves (the clock tree's
depth differs between the ``dac`` and ``calibration`` benches). Not analysed further yet (attempt 1 of 3).

The cause was the cell data timing. The bench's front end changed the cell data 0.35 ns after ``clk``, plus a
60 ps bridge edge and a kit buffer, while the group clocks rise 0.37 ns to 0.40 ns after ``clk`` at typical and
about 0.48 ns at the slow corner. Each flip-flop captured inside its closing window, so rising and falling data saw
different clock-to-output delays. The front end now launches the cell data from a falling-edge rank that follows its
last rising-edge rank with no logic between, and the ``dac`` bench moves the data on the edges of a kit
``sg13g2_dfrbpq_1`` toggling on the falling clock edge, so the launch carries the corner's own clock-to-output
delay. The sine gave 51.9 dBc at typical with ngspice's trtol at 1, and 51.4 dBc at typical, 49.1 dBc at the slow
corner and 51.4 dBc at the fast corner with trtol at 7 (``signoff sim`` of ``dac`` at each corner, 2026-12-20).

DAC bench over its CPU budget with XSPICE devices
-------------------------------------------------

The ``dac`` run took 49 to 52 CPU minutes at typical against its 30-minute budget. ngspice lowers trtol from 7 to 1
in any deck that holds XSPICE devices (its log says "Reducing trtol to 1 for xspice 'A' devices"), so the time step
followed a truncation limit seven times tighter than in the analogue-only decks. The ``dac`` and ``power`` decks
now set ``xtrtol=7`` before the transient, and ``trim_loop`` sets 5 (below). On a sine-only run at typical this cut 38% of the CPU
time and moved the SFDR by 0.09 dB, and the ``power`` figure moved from 18.073 mW to 18.075 mW while its CPU time fell
from 14.4 to 8.7 minutes. A larger maximum time step (50 ps or 100 ps instead of 20 ps) saved nothing and moved the
SFDR by 0.2 dB to 0.6 dB, and gear integration with reltol 1e-3 needed 36% more time points than the trapezoidal
rule, so neither is used.

Trim loop bench far over its CPU budget
---------------------------------------

The first ``trim_loop`` run took about 1.7 CPU seconds per simulated nanosecond with the detector active, so seven
200-cycle windows needed over 50 CPU minutes against a 15-minute budget, and its cell started about four codes from
MSB0 instead of two. The bench now runs 100-cycle windows (the ``pd`` bench keeps the 200-cycle window), starts the
search 10 ns into the run, shortens the reset between code steps to 20 ns (also in the product, where only a group
change needs the 60 ns for the input coupling), uses the nominal array view and drives the static trim pins through
resistors, and its cell's extra wire load is 2 fF.

Calibration code sweep disturbed its own edges
----------------------------------------------

The first ``calibration`` sweep changed every group's trim code 0.75 ns before the measured clock edge, which fell
during the previous edge's transition in the starved inverter. Steps read 1.1 ps to 5.4 ps where the ``ddb`` bench
gives 2.1 ps to 2.2 ps (typical). The data now rests during the sweep and each code changes 0.6 ns after the edge
before, once every group clock has risen; steps read 2.0 ps to 2.7 ps with mismatch.

Power bench code check read unsettled analogue levels
-----------------------------------------------------

The first check of the gate-level front end fitted the sampled output to the expected codes and counted 22 wrong of
29, because near Nyquist the output had not settled 0.85 ns after the edge. The check now decodes the cell data
lines themselves just before each clock edge, and finds all 30 codes right (``power``, typical).

pd bench over its CPU budget
----------------------------

The ``pd`` run took 11.9 CPU minutes at typical here and 14.5 in CI, against a 10-minute budget. Device evaluation
takes about 90% of it, and one detector alone needs nearly as many Newton iterations as five, so only fewer
iterations help. Against gear with reltol 1e-4, a 200 ps maximum step moved the binary flip point at the slow corner
and 85 C by 0.7 ps, the trapezoidal rule at 1e-4 by 0.65 ps, and reltol 5e-4 with the 200 ps step by 1.7 ps. The
deck now runs gear with reltol 2e-4, abstol 1e-10 and KLU, which moved the flip points by at most 0.16 ps (typical,
and the slow corner at -40 C and 85 C) and took 9.5 CPU minutes at typical (``signoff sim`` of ``pd``, 2026-12-20).

Trim loop bench over its CPU budget at trtol 1
----------------------------------------------

Cut from 1250 ns to 1020 ns (the loop stops near 975 ns at typical, and the residual is steady from 5 ns after the
settle), the ``trim_loop`` run still needed 530,705 Newton iterations and 41.8 CPU minutes at typical, because
ngspice held trtol at 1 for its XSPICE devices. With ``xtrtol`` at 3 it took 34.1 minutes, at 5 it took 23.5 to 24.9,
and at 7 it took 17.8. The deck uses 5: the five decisions and the detector's sums at each read stayed within
0.2 mV of the trtol 1 run and the residual moved by 0.004 ps, while 7 moved a read margin by 1.4 mV and the residual
by 0.12 ps (``signoff sim`` of ``trim_loop`` at typical, 2026-12-20).

d_cosim delays its outputs by one clock period
----------------------------------------------

``d_cosim`` delays every output by 1 ns unless told otherwise, so the first ``dac`` and ``trim_loop`` benches, which
modelled the front end's clock-to-output as 0.35 ns, changed the cell data 1.35 ns after ``clk``. Setting the
model's delay to 1 ps made the Icarus shim report time reversals, which void the run. The benches keep the 1 ns
delay, which is exactly one period at 1 GS/s, so the data keep the launch flip-flop's phase and arrive one cycle
later. At any other clock rate this delay would move the launch.

Cell data too late with a 0.25 ns data delay
--------------------------------------------

The first data delay (0.4 um channels, 0.26 ns at typical and 0.30 ns at the slow corner) brought the data 294 ps
(typical) and 277 ps (slow) before the next group clock at trim code 0, against 300 ps (short ``dac`` runs to 28 ns).
The bench's launch path (kit flip-flop, bridge and kit buffer) delivers the data about 0.30 ns to 0.42 ns after the
falling edge, later than the 0.14 ns to 0.30 ns of the Liberty corners. The delay now has 0.25 um channels and
equal edges, 0.18 ns at typical, and both margins hold at every corner.

dac bench read a latency of 4 at the fast corner
------------------------------------------------

The latency count ran to the sample instant, half a period after the switching. At the fast corner the cells
switch 0.54 ns after ``clk``, so the sample fell just before the next edge. The count now runs to the first ``clk``
edge after the switching, and reads 5 at every corner.

Flip-flop missed a clock after a trim change
--------------------------------------------

With an intermediate delay buffer the group clock's low phase at code 15 was about 190 ps at the slow corner.
Changing the trim code during a high phase stretched it and left a runt, which the flip-flop missed, so one cell had
no output crossing in two cycles of the margin window. The ``dac`` bench now starts the code 15 window at cycle 17,
after the change has settled; with the final buffer the low phase is about 400 ps.


Replica time constant set by a wire estimate
--------------------------------------------

The replica's MIM capacitors were sized against 150 fF of estimated output-tree wiring and 30 fF of replica wire.
The extracted array has 255 fF on each output and 10 fF on each replica line. It also draws every switch as two
single-finger devices, each with a whole drain on the output, which likely adds junction capacitance against the
two-finger schematic switch (not measured apart from the wiring). Resized for the wiring alone (917 fF), the replica
still left a thermometer cell's output step 2.1 ps behind MSB0's replica step, and the ``trim_loop`` search had read
lag at codes 8, 7 and 6 when that run was stopped at 633 ns, so its flip lay below code 6. The MIM capacitors are
now 26.27 um square (1039 fF): the output step leads by 0.08 ps on the rising and 0.8 ps on the falling transition,
and the thermometer flip point is -0.60 ps (``signoff sim`` of ``pd`` at ``tt_1p20V_27C``, 27 C, real cells, no
mismatch). In run C the search found the flip between codes 6 and 7, two codes from its start, as the bench intends.

Extracted array nearly doubled the detector bench's CPU time
------------------------------------------------------------

Each real-cell case of the ``pd`` bench holds its own array, and Magic's extraction has 832 transistors where the
nominal view had 40, 206 of them shorted dummies. Three ``pd`` points at typical took about 17 minutes of wall time
in parallel on a full machine, against 6.4 to 9.2 CPU minutes a point before. The macro's benches now simulate the
array without the shorted dummies (``make extracted``). That moved the driver crossings of T1, B0, B3 and MSB0 by
less than 0.01 ps in a 60 ns ``dac`` run, and cut a ``pd`` point to 11.8 CPU minutes (three points at typical, 2131
CPU seconds), still over the 10-minute budget; see ``signoff/pending``.

Untrimmed spread, third attempt: restoring inverter split
----------------------------------------------------------

A scratch bench of 32 groups with mismatch in one block at a time (typical, 27 C, code 8) put about 2.2 ps of the
2.5 ps of sigma per group in the delay buffer, 0.67 ps in the flip-flop and driver, 0.39 ps in the leaf and 0.38 ps
in the tree. Within the buffer, one 2 nm length error of the restoring PMOS (M17, one device of four fingers) moved
a group by 1.67 ps, because its trip point sits on the starved, slow ramp. Splitting M17 into eight 0.25u devices of
the same total size cut that term to about 0.6 ps and kept ``ddb_range`` at 25.2 ps at the slow corner, -40 C. The
untrimmed spread fell from 9.4 to 12.7 ps to 7.0 to 11.4 ps at the slow corner (``calibration``, five samples), but
the skew after production trim rose from 2.3 to 4.4 ps to 3.2 to 4.8 ps there, 0.2 ps from its 5 ps limit, so the
split was not taken. Longer or wider restoring and drive devices cut the spread further but took the range below
24 ps at the slow corner, -40 C (22.6 ps with M17 at 0.2 um). More range margin (trim loads, or the starving bias)
comes first. The target stays open in ``signoff/pending``.

Detector with mismatch, second attempt
--------------------------------------

Measured in sample 1 at typical, 27 C, the offset that the polarity switch does not cancel is spread over the first
stage's load resistors and the second to fourth pairs, 0.5 mV to 3 mV each, with a gain of only 2.3 to 7.8 in front
of each limiting pair. With the committed detector, samples 1 and 2 both read the wrong sign (``pd --samples 2`` at
27 C). In a trial, every stage up to the drive stage was AC-coupled (0.5 pF, 40 kohm) and the polarity switch was
moved behind the amplifiers, to choose between two slicers. The chains then matched within 0.3 ps up to the drive
stage, but the slicers and the inverters after them, which sit behind the switch, still left 2 ps to 7 ps between
the input and reference chains, and every one of five samples failed. The trial also broke the binary case at
85 C without mismatch, because the drive stage's low level reached the slicer threshold. It was not taken. A
slicer with its threshold at mid-swing, or a differential slicer ahead of the polarity switch, is the next attempt.

Trim loop bench timed out with the extracted array
--------------------------------------------------

The extracted array is most of the ``trim_loop`` deck's transistors, and the run took about 60 CPU minutes for its
1020 ns where it took 21 with the nominal array view. With the replica matched to the extracted outputs, the search
now starts two codes from its flip, as the bench's extra 2 fF on T1's leaf intends, and takes five decisions. The
run hit its 60-minute limit 45 ns before the end. The limit is now 90 minutes; the CPU time is over its budget
(``signoff/pending``).

Real-cell flip points timed before the input coupling settled
-------------------------------------------------------------

The ``pd`` bench timed its real-cell flip points on edges 5 ns to 11 ns after the operating point, while the
detector's input coupling (a time constant of 6.2 ns at typical) still held part of its starting charge. In one
41 ns scratch run of both cases from the operating point (typical, 27 C, no mismatch, the committed detector with
``pd_binary`` left open), edges from 5 ns to 15 ns gave -0.28 ps for the thermometer cell and -1.09 ps for the
binary group, and edges after 30 ns gave -0.57 ps and -1.77 ps. The centre of the coupled nodes' swing moved by
3.0 mV to 3.2 mV over the early edges and by 0.06 mV after 30 ns. The unsettled edges therefore understated the
binary group's difference from a thermometer step by 0.4 ps (-0.81 ps against -1.19 ps). The cases now sit in
``benches/flip_cases.sp``, shared by ``pd`` and ``calibration``, and start each coupling at its settled charge. They
give -0.573 ps and -1.752 ps from 9 ns of edges, within 0.02 ps of the settled edges of the long run, and the centre
moves by 0.02 mV. A first cut of the settled start missed, because the operating point left some retiming latches in
a state that changed between the two runs. Both runs now start every slave latch high.

Switching-time table drifted along the code sweep
-------------------------------------------------

At typical, where production and corner conditions are the same, the ``calibration`` bench's ``drift_max_ps`` read
0.63 ps to 0.74 ps. The residual that the search's table predicted and the time measured with the final codes
differed in proportion to the distance between a group's code and MSB0's, about 0.2 ps a code (samples 1 and 2 at
``tt_1p20V_27C``). Two causes were checked in scratch runs of the timing-group deck at typical without mismatch.
With every group toggling at code 8, every group's switching time moved by 1.8 ps between 3.5 ns and 19.5 ns after
the operating point while the biases settled, but each group's time less MSB0's stayed within 0.02 ps. The sweep
reads each code's clock delay one nanosecond after the previous code's, so the drift entered every step. With only
T1 and MSB0 toggling, T1's time less MSB0's moved by 0.005 ps against all groups toggling, and B's by 0.065 ps, so
the other groups' toggling is not the cause. The sweep now takes off, at each step, the change in the clock delay of
a tracker slice held at code 8 (1.69 ps over the 15 steps in sample 2). Without mismatch, ``drift_max_ps`` now reads
0.375 ps, all of it in B (two codes from MSB0), while the thermometer groups stay within 0.05 ps. B's four cells load
their group clock more than one cell does, so the clock delay at half ``dvdd`` follows B's switching less closely.
Timing the output at every code in place of the clock needs both transitions at each code and a quiet cycle for the
code change, which would more than double the sweep's CPU time, so it was not taken. A first cut that timed one
transition at each code, falling and rising in turn, read steps of 1.0 ps and 3.1 ps in turn, because the
difference between the two transitions, taken at mid-scale before the sweep, did not hold along it.

Residual skew with the search at the detector's flip points
-----------------------------------------------------------

The ``calibration`` bench now decides the search at the flip points that the sample's own detector shows on real
cells. With the committed detector (``pd_binary`` left open), ``skew_ps`` misses its 5 ps limit in mismatch sample 1
at all three corners and in sample 2 at the slow corner.

============== ====== ===================== ================ ========= ============== ===========
Corner         Sample flip_thermometer_ps   flip_binary_ps   skew_ps   drift_max_ps   cal_error
============== ====== ===================== ================ ========= ============== ===========
tt_1p20V_27C   none   -0.573                -1.752           0.769     0.375          0
tt_1p20V_27C   1      -22.750               13.739           33.016    0.559          1
tt_1p20V_27C   2      -3.697                -4.717           2.197     -0.196         0
ss_1p14V_m40C  none   -0.329                -2.157           2.077     -0.625         0
ss_1p14V_m40C  1      -21.125               13.345           29.010    2.723          1
ss_1p14V_m40C  2      -3.474                -5.659           5.130     1.703          0
ff_1p26V_85C   none   -0.570                -1.446           0.224     0.346          0
ff_1p26V_85C   1      -26.382               13.233           31.245    0.510          1
ff_1p26V_85C   2      -3.883                -4.390           1.916     -0.379         0
============== ====== ===================== ================ ========= ============== ===========

In sample 1 the detector's own offset puts the thermometer step's flip point 21 ps to 26 ps before MSB0 and the
binary group's 13 ps after it, beyond the trim range, so every thermometer group ends at code 0 and the search
asserts ``cal_error``. This is the committed detector's failure with mismatch (above). In sample 2 at the slow corner
the search works and the skew comes from three terms. B's flip point lies 2.19 ps before the thermometer step's,
against a budget of 0.7 ps, so B is trimmed about 2 ps early (-7.22 ps against -2.09 ps to -6.03 ps for the
thermometer groups). The thermometer groups' residuals less their flip point spread over 1.54 ps at 27 C, within one
step (2.64 ps at most). From 27 C and 1.20 V to the corner the groups drift by up to 1.70 ps, against 1.1 ps, from
an untrimmed spread of 12.9 ps. B's flip-point difference is the first term to remove, with the redesigned detector's
15/16 reference step, and the untrimmed spread the second.

With the capacitor-coupled detector and its 15/16 reference step (run G), ``skew_ps`` reads 2.04 ps to 13.38 ps and
misses 5 ps in five of fifteen samples: typical sample 4 (7.18 ps), slow samples 3 and 4 (5.63 ps and 13.38 ps) and
fast samples 2 and 5 (6.35 ps and 5.15 ps). No search asserts ``cal_error``. The worst samples are those whose B lies
farthest from the thermometer step: -5.97 ps in typical sample 4 and -10.98 ps in slow sample 4, where the
thermometer step flips 0.65 ps after MSB0 and B 10.34 ps before it. Without mismatch B lies within 0.10 ps above
and 2.43 ps below the thermometer step. The flip-point deck gives each case a detector of its own, so with mismatch
the two flip points come from two detectors with different draws, while the product measures every group with one
detector; how much of B's distance that accounts for was not run. Timing both cases on one detector, in turn with
alterparam and reset as the ``pd`` windows do, is the next step for this row, which stays in ``signoff/pending``.

DAC bench over its 40-minute run budget
---------------------------------------

With the extracted array a ``dac`` run took 48 to 57 CPU minutes for its 365 ns record, and in CI-3 one run at the
fast corner passed its 60-minute time-out on a loaded machine. The record ran as one simulation at about 9 CPU
seconds per nanosecond, so no setting within the accuracy already tried could bring it under 40 minutes. The bench
is now a command bench that runs three simulations of the whole macro side by side: the toggling windows at trim
codes 0 and 15 with ramp codes 0 to 127, ramp codes 127 to 255, and the 64-sample sine. Each part holds its first
code for 24 cycles, so the bias settles from the first clock edges in every part, and the sine's first 16 cycles are
dropped. The two ramp parts share code 127, so every step of the ramp lies within one simulation, and
``dac.ramp_seam_mv`` prints the difference of that code between them. At typical (``signoff sim`` of ``dac`` at
``tt_1p20V_27C``) each ramp part took 19.4 CPU minutes and the sine 12.8, 51.6 in all, and the bench 20.2 minutes
of wall time. The sine gave 51.56 dBc (51.3 dBc in run C), the ramp no reversal, the seam 0.034 mV, the latency 5
cycles and the data margins 439 ps and 429 ps. At the slow corner the longest part took 16.2 CPU minutes (43.7 in
all) and the sine gave 51.29 dBc, and at the fast corner 17.7 (47.7 in all) and 52.18 dBc, each with no reversal, a
latency of 5 and the common-node dips of run C.

In run D the three parts took 38.0 to 43.4 CPU minutes a corner, over 40 at one corner, while sharing the cores.
ngspice spent 92% of its time loading the devices, at about 4 Newton iterations a time point and 50 to 65 time
points a nanosecond, so the tolerances did not help: ``trtol`` 14 or ``reltol`` 2e-3 cut the time points by 2%, and a 50 ps
largest step saved 7% and moved the SFDR by 0.46 dB (typical sine part). Two cuts were taken. The high ramp and the
sine now start their codes 8 cycles in, since a held code's output settles with a time constant of about 5 cycles,
and the sine drops 8 cycles, not 16 (a settle of 4 to 16 cycles moved the typical SFDR by under 0.4 dB, the choice of
64 samples and not the settling): 40 of the 431 simulated ns. And ``clk`` now comes from a 1 GHz sine squared by a
kit buffer, because the pulse source's four corners a cycle each restarted the time step: on the typical sine part
this cut the CPU time by 21% and moved the SFDR by 0.25 dB, while the same sine straight into the clock driver cost
0.6 dB. In run F a corner took 34.1 to 38.0 CPU minutes.

Run F's fast-corner SFDR fell to 50.44 dBc (52.16 dBc in run D). Replayed alone, the fast-corner sine part gave
51.65 dBc with the pulse clock and 50.44 dBc with the squared sine, but with a 5 ps largest step and ``reltol`` 3e-4
(25 CPU minutes each) both clocks gave the same 51.48 and 51.45 dBc. The clocks' edges differ by 5 ps (20 ps and
25.5 ps rise at ``clk``); the difference is the bench's time step, which the pulse's corners had been holding short
at every cycle. The bench's figure at the fast corner is therefore 1.0 dB below its reference, on the pessimistic
side. Whether the typical and slow figures carry such an error was not run.

Trim loop bench over its 35-minute budget
-----------------------------------------

With the extracted array ``trim_loop`` took about 56 to 60 CPU minutes for 1020 ns. Five decisions of 160 ns each
(100-cycle window, 30 ns read delay, 20 ns reset) and 160 ns of start-up and reset took most of it. The bench now
runs ``cal_clk`` at 200 MHz with the product's cycle counts, so every hold of the logic is half as long, integrates
60 clock cycles a window (30 in each polarity), waits 40 ns for the detector's start-up, and stops 35 ns after
``cal_done``. At typical the loop took the same five decisions as before (codes 8 and 7 lag, 6 lead, then 6 lead and
7 lag), ended at 530 ns and left a residual of 1.86 ps (1.88 ps in run C). The same deck took 20.8 CPU minutes in
plain ngspice and 28.1 in ``signoff sim`` of ``trim_loop`` at ``tt_1p20V_27C``, on this machine under different
loads, so the time-out is 45 minutes. Windows of 40 cycles gave the same decisions, 1.89 ps and 16.9 CPU minutes,
but were not taken, to keep more integration in each decision near the flip.

Power bench left out the clock pins
-----------------------------------

The ``power`` bench drove ``clk`` from a kit buffer on the bench's own supply, so neither the macro's clock input nor
the front end's clock pins (41 flip-flops and the 20 inverters that clock its falling-edge rank) reached the
measured figure. That buffer now sits on the measured ``dvdd`` and takes the clock from a 50 ohm source. At typical
the figure rose from 27.4 mW to 27.80 mW (``avdd`` 10.71 mW, ``dvdd`` 17.09 mW), under the 30 mW row but above the
plan's 27 mW budget. The clock path's share by device is in ``doc/clock_path.rst``.

Detector with mismatch, third attempt: coupled stages and exchange at rail level
--------------------------------------------------------------------------------

The detector was rebuilt as the plan now describes it. Each chain has an input stage behind 1 pF MIM couplings
(40u/0.39u pair, gain about 3.7), two 20u/0.13u stages, each behind its own 0.38 pF coupling, and a mirror-loaded
slicer. The polarity exchange (two inversions and pass gates with their own swap buffers) sits behind each slicer, and
a switched 76 fF shunt on the replica's gates gives it B's 15/16 step (0.935 of the group's step in a scratch run at
typical). Without mismatch it decides every case at typical 27 C (``pd``: lead 25 cycles, lag 0, mixed 0).

Three parts did not behave as planned:

- The pump's overlap could not be made 20 ps to 30 ps. With one inverter of delay the pulse gates gave runts, and
  with the edges that the exchange delivers (about 45 ps from 10% to 90%) a whole pulse needs about 90 ps. The
  integrator caps were raised to 2.5 pF to hold the common droop near 0.4 V, which leaves 4.0 mV (B) and 4.5 mV
  (thermometer) of integrator per picosecond over a window instead of 13.
- Each pulse first ended on the other chain's edge through its own three-inverter delay, so the two delays' mismatch
  went straight into the flip point. In sample 2 at typical the thermometer lead case ended at -84.6 mV (about
  -11 ps). Both pulses now end a common delay after the later edge, through a gate whose two NMOS stacks take the
  inputs in opposite order, so that delay cancels. This halves the sensitivity, since only the leading pulse grows.
- The pass gates first took ``swap`` and ``swap_b`` straight from the shared lines. Their channel charge kicked the
  other chain's gates, and a 3 ps skew read as 1.7 ps with ``pd_swap`` low and 3.3 ps with it high. Each exchange now
  buffers the line itself.

Without mismatch it also decides at the slow and fast corners at -40 C and 85 C (``signoff sim`` of ``pd``): lead 25,
31, 19 and 19 cycles, lag and mixed 0, windows' flip points -0.17 ps to -0.33 ps (thermometer) and 0.57 ps to 0.65 ps
(B), start-up 56 ns to 135 ns. With mismatch at typical 27 C (samples 1 and 2 from ``signoff sim``, samples 3 to 5
from the same run's decks rerun with ngspice) at least one detector misses in every sample:

======  ============================  ============================  =============
Sample  Flip points, windows          Flip points, real cells       Cycles
        (thermometer, B)              (thermometer, B)              (lead, lag)
======  ============================  ============================  =============
none    -0.22 ps, 0.64 ps             -1.31 ps, -2.01 ps            25, 0
1       -4.48 ps, 3.45 ps             -11.72 ps, 1.98 ps            1000, 1000
2       -2.72 ps, 2.95 ps             -2.76 ps, 2.24 ps             214, 224
3       0.97 ps, 5.29 ps              -8.34 ps, -6.35 ps            59, 1000
4       -2.29 ps, -8.63 ps            10.39 ps, 2.78 ps             1000, 0
5       1.61 ps, -3.47 ps             -3.98 ps, -8.09 ps            1000, 61
======  ============================  ============================  =============

Widening the exchange and slicer gates four times moved sample 1's thermometer integrator by only 0.5 mV. In a rerun
of sample 1 with its own draws (the design before that widening), the skew that reaches the pump is -0.9 ps on
average over both polarities for a -3.0 ps input: about 1.2 ps comes from the exchange gates, 0.5 ps from the
slicers and up to 1.3 ps from the second-order term of the gain stages' offsets, which the couplings remove only
where a stage is linear. The two halves of a window are also not weighed alike (the half with ``pd_swap`` high moves
the integrator 7% more, and the second half of a window 5% to 20% more, in scratch runs without mismatch), so an
offset ahead of the exchange cancels only in part. Start-up is 100.6 ns at typical and up to 135 ns at the fast
corner, -40 C, because the shared coupling bias recovers slowly from the stages' first kick, so it no longer fits
the bench's 40.5 ns hold nor the logic's 100 ns wait. The next attempt is the exchange of whole chains (``pd_chop``)
that the plan names, with a pump whose halves are weighed alike and a coupling bias of its own for each stage.

Flip cases lost a polarity with the longer detector chain
---------------------------------------------------------

With the capacitor-coupled detector wired in, the ``calibration`` bench stopped at typical without mismatch with
"only 1 amplifier edges could be paired". The new chains take 0.4 ns (fast corner) to 0.9 ns (slow corner, 85 C)
from an output transition to ``in_rise``, against about 0.3 ns before. With ``pd_swap`` rising at 3.85 ns, only the
rising transition at 2 ns reached the pump inputs before the swap, and the swap itself, which came while both
slicers sat low, made a rising edge of its own at 4.28 ns. A swap at 4.95 ns worked at typical and at the slow
corner, but in run D every fast-corner calibration sample and the fast-corner ``pd`` point at 27 C failed again,
because the exchange takes effect 0.35 ns (fast) to 0.65 ns (slow) after ``pd_swap`` and at the fast corner it
landed on the slicers' next falling edge. ``pd_swap`` now rises at 4.65 ns, so the exchange takes effect while both
slicers sit high at every corner, and ``sulvane/flip_points.py`` sorts the edges by the direction of the transition
that caused them, so a first-polarity edge that arrives after ``pd_swap`` still counts as one. On run D's recorded
slow-corner (85 C) and typical (-40 C) cases the sorting gives the same flip points as before.

In run E, with that timing, the slow-corner ``calibration`` sample 1 failed once more. Its second first-polarity edge
(4.76 ns) came 0.09 ns after ``pd_swap``, inside the 0.2 ns guard that had dropped the old detector's exchange glitch,
so that polarity kept one edge. The guard now holds for the second polarity only, and each polarity drops an edge
whose delay from its transition lies more than 0.15 ns from the others', as such a glitch's does. Read again with
this, run E's recorded case gives -1.426 ps and -7.429 ps (run D, with the swap at 4.95 ns, gave -1.493 ps and
-7.477 ps).

The fast-corner ``pd`` point at 27 C still read no flip points, because neither chain toggled before 5 ns. The
settled start had scaled the couplings between gain stages back to 0 ns with the same geometric model as the input
coupling, but those follow a limiting stage and settle within about 3 ns (ratios of 0.25 to 0.5 a nanosecond against
0.8 to 0.86 at the input), so the scaling put kicks of about 0.2 V on them and held the last stages still. Each
stage coupling now starts at its own value at 2.9 ns of the first run, in the phase that t = 0 has.

In run D the flip-point run of mismatch sample 4 at typical also stopped at its first operating point ("timestep
too small" at the binary detector's ``enable_b``). That sample's ``calibration`` run fails.

Operating point of the flip cases in mismatch sample 4
------------------------------------------------------

Replayed alone, the first run of run E's sample-4 flip cases fails every way ngspice has to an operating point:
Newton, dynamic and true gmin stepping, source stepping and the transient start ("timestep too small"), with the
binary case's detector nodes diverging to 1e15 V. Every sample needs gmin stepping there; sample 1 gets through
it. True gmin stepping named nodes whose only path to a rail is an off transistor, such as a latch's ``clock_b``
and the detector's ``tail_bias``. Holding the dividers' floating ``shunt`` nodes at 0 V with ``.ic`` did not help,
a 1 Tohm shunt on every node (``rshunt``) did (source stepping then converges, 270 CPU seconds for the whole
flip-point run against 182 in sample 1), and so did SPARSE in place of KLU. ``benches/flip_cases.sp`` now sets the
shunt; it moved sample 1's flip points by 0.001 ps, and sample 4's read -1.57 ps (thermometer step) and -7.52 ps
(B).

In run F the shunt was not enough: the slow corner's sample 4 failed at the second run's operating point (the one
with the couplings' settled charge) in the same ways, and failed again when replayed alone. With SPARSE in place of
KLU both operating points of that run converged (flip points 0.65 ps and -10.34 ps), typical sample 4 converged
(-1.56 ps and -7.53 ps, 0.01 ps from KLU's), and sample 1 gave KLU's flip points to 0.001 ps for about 10% more CPU
time. The ``calibration`` bench's flip-point deck now solves with SPARSE. The ``pd`` deck keeps KLU, because an
option set in its flip-point part holds for its three windows too; its flip-point cases have converged in every
run so far, typical sample 4 included, though in run H signoff noted that that sample's operating point converged
only by ngspice's transient fallback. The detector's own convergence at these operating points was not analysed
further.

Model steps at the area instant
-------------------------------

The model steps each group's current at its switching instant, the crossing of the step's middle, which is what the
detector sees. The spectrum follows a step's charge rather than its middle, so a first version stepped the output at
the area instant instead: the time at which an ideal step carries the same charge between the plateaus around the
transition, taken from the code sweep's toggles. Without mismatch at typical the area instants lay 11 ps after the
rising crossings and 10 ps before the falling ones, in every group alike, and the 64-sample sine fell to 36.5 dBc
against 51.8 dBc on transistors (run H's ``dac`` record). Each step settles by about 1% over the next nanosecond, so the
plateau just before the following edge sits higher than the step's own level, and a plateau that is off by 1% moves
an area instant by 10 ps over a 1 ns window. The model went back to the crossings, which give 51.5 dBc on that record.

Model without the transistors' third harmonic
----------------------------------------------

Against run H's typical ``dac`` sine (every code at 8, no mismatch, 51.78 dBc) the model with the sweep's instants
gave 51.47 dBc, and every spur of the quantisation pattern (bins 3, 5, 7, 9, 17 and 19) lay within about 2 dB of the
transistors'. The transistors' third harmonic, folded to bin 29, reads -51.8 dBc (-52.6 at the slow corner, -53.8 at
the fast corner), and the model's read -70 dBc. It is not static: the typical ramp's levels as a transfer curve give
54.5 dBc on the 64-sample sine and 67.5 dBc on the 4096-sample one, the quantisation floors.

A step of one cell against a step of all fifteen thermometer cells locates part of it. With the 15 thermometer
cells alone on the extracted array, clocked from kit buffers, a 375 mV step rose 4.2 ps later and fell 4.8 ps
earlier than a 25 mV one, and as a model term that made a second harmonic of -39 dBc, which the transistors do not
have (-68 dBc), so the cells' shared clock drivers made it. With each cell behind its own group (delay buffer, clock
dummy) on the macro's tree, the large step crossed 1.3 ps earlier rising and 3.3 ps earlier falling, 6.7 ps a volt
on average (``sulvane/step_timing.py``, typical, no mismatch). The model now moves every switching cell by that slope
times the step's size beyond one group's (``step_timing``), which brings its third harmonic to about -56 dBc, 4 dB
short of the transistors'. The rest was not found. It is not the ``dac`` bench's time step: the typical flat record
rerun with gear and ``reltol`` 1e-4, or with a 5 ps largest step, kept the harmonic at -52.2 dBc (scratch). The
binary cells, which the step deck holds still, remain a candidate.

Calibration CPU time with looser tolerances
-------------------------------------------

A ``calibration`` run costs about 3.5 CPU minutes in its flip-point deck and 4 in its code sweep, against the plan's 4
for the whole run. Loosening the tolerances was tried on typical sample 1 of run H, one deck at a time. A ``reltol`` of
5e-4 in the flip-point deck took 13% less time but moved B's flip point by 0.54 ps, and 1e-3 took 25% less and
moved it by 0.46 ps. In the code sweep, 5e-4 took 38% less but moved the switching times by up to 1.1 ps and the
code steps by up to 0.3 ps, and 1e-3 took 49% less and moved them by up to 2.7 ps and 0.6 ps. Changing ``reltol``
after the toggles, in the same run, stopped ngspice ("Too many iterations without convergence"). None was kept.

The window halves at the read
-----------------------------

The calibration logic reads ``pd_lead`` two ``cal_clk`` cycles after the second half of a window ends, while ``pd_swap``
is still high and the integrator still running, so a decision weighs 50 rising transitions against 60 falling
ones. On the model, a group whose two transitions differ by D is trimmed 0.045 D away from their mean. It is small
at typical (the transitions differ by up to 3.2 ps, so 0.14 ps), but the detector's own offsets from the two
transitions are not equal either, which is one of the causes named for the ``pd`` mismatch rows. The logic is to stop
counting at the end of the window or to shorten the second half, with the calibration logic's bench.

Agreement bench 3.07 dB apart
-----------------------------

The first ``agreement`` runs at typical gave 45.33 dBc on the transistors and 42.26 dBc on the model with the uneven
trim codes, 3.07 dB apart against the specification's 3 dB, and 51.78 and 51.48 dBc with every code at 8. In both
uneven records the largest spur is the third harmonic at bin 29. The part that the trim codes add (the uneven record's
spectrum less the flat one's) is -42.07 dBc on the transistors and -42.42 dBc on the model, so the model's delays
agree. The transistors' own third harmonic, described above, lies nearly opposite in phase to it and takes about 3 dB
off it, which the model can't do.

Two scratch runs of the flat sine narrow the cause. In the transistor record the midpoint crossing of a step comes
about 0.6 ps earlier for each 100 mV of step, which a linear model with one instant a group and code can't show. The
bias lines play a small part, although ``vcascode`` moves by 21 mV peak to peak during the sine: with their MIM
capacitors ten times larger the harmonic fell by 1.0 dB only. The model then got such a term, the step timing
measured on the thermometer groups and the extracted array (see above), and the ``agreement`` run at typical
read 45.33 dBc on the transistors and 43.90 dBc on the model with the uneven codes, 1.43 dB apart, and 51.78 and
51.48 dBc with every code at 8.

Calibration runs past their time-out in CI
------------------------------------------

In run I the first two ``calibration`` samples started beside the ``dac`` bench's nine simulations and the
``agreement`` bench's three, about 18 on eight cores. Each got about a third of a core, and both passed their
30-minute time-out after about 12 CPU minutes of work. The same crowding raised the ``dac`` runs from 32.8 to 36.8
CPU minutes (run H) to 41.4 to 47.1, over the 40-minute budget. The time-outs are now 75 minutes for ``calibration``
and 45 for ``agreement``, and in run J every ``calibration`` sample ended. The crowding itself is not fixed: the
``agreement`` bench's sines can start after the ``dac`` bench's, and the ``calibration`` decks need to be shorter
(``cpu_budget``).

In run J every row's runs had ended after 83 minutes, and the ``spec`` check was open with only pending rows failing.
Its ``sfdr`` fault then reran the 15 ``calibration`` runs, four at a time, which at 12 to 16 CPU minutes a run adds
about 48 minutes and takes CI past the two hours that a landing allows. The fault's ``[[fault]]`` entry is held back
until a ``calibration`` run is short enough (``fault_binary_clock_ahead``). Its patch stays in ``tests/faults/``.

Detector read B's 3 ps lead as lag on real cells
------------------------------------------------

The ``pd`` rows were met on ideal steps, but on the whole macro's real cells the detector's reading after the
logic's window turned at -2.45 to -4.61 ps for B and at -2.89 to +2.19 ps for a thermometer step (skew at the switch
gates, scratch runs of the ``pd`` bench's method at the nine points), so a 3 ps lead of B read lag at the fast
corner, at the slow corner at 85 C and at typical at 85 C. The method repeats one recorded period of the macro's
outputs and replica into the detector. At the fast corner, 85 C, a whole-macro run of the same window (80 CPU minutes)
ended with the integrator at -4.58 mV, where the repeated record gave -4.16 mV, about 0.1 ps apart.

Three causes were measured apart, each in scratch runs with the recorded waveforms:

- The replica's MIM and rppd both follow the corner, while half of the output's load is the board's fixed 50 ohm
  and pad. For equal gate timing the replica crossed 2.8 ps after a thermometer output at the slow corner and 2.9 ps
  before it at the fast corner.
- For the same reason the replica's step is 4% to 6% larger than the group's at the slow corner and 4% to 5%
  smaller at the fast one. The gain stages are linear up to the slicer, and the slicer reads a 5% larger step 2.2 ps
  to 4.4 ps earlier. At the slow corner, 85 C, this alone moved a thermometer step by -4.65 ps, and the replica's
  slower edge took back 1.4 ps of it.
- B's step, the sum of four cells on weighted switches, takes 5% to 16% longer from 20% to 80% than a
  thermometer step on the same outputs, and the chains read it about 2 ps later at typical and at the fast corner
  and about 3 ps later at the slow corner.

Attempts for ``pd_real_cells``, each judged at the nine points for B and the thermometer step. The first two were
judged from 46 ns runs that time the two slicers' edges on the recorded waveforms, which gave the windows' turning
points within 0.13 ps at the nine points of the committed circuit:

1. Replica capacitance of MOS gates alone (172 um of 0.5 um gate a side), whose oxide thickens at the slow corner.
   The replica then crossed within 0.8 ps of a thermometer output at every point, but the amplitude term was no
   longer masked: the thermometer step turned at -3.99 ps (slow, 85 C) to +2.23 ps (fast, -40 C) and B at -6.93 ps.
   Missed, not taken.
2. The slicer first: its output inverter replaced by a common-source stage loaded by a current sink, so it trips at
   the mirror's balance, with a fourth gain stage or faster first stages. Its reading of a 5% larger step moved
   0.8 ps to 1.3 ps instead of 2.2 ps to 4.4 ps, but with the MOS replica B still turned at -2.9 ps to -5.5 ps at
   the slow corner. Missed, not taken.
3. Half MIM and half MOS gate capacitance in the replica, so its edge follows the corners partway and balances its
   amplitude error, and while ``pd_binary`` is high an 84 fF switched load on each replica line (``sulvane_binary_load``)
   gives MSB0's step B's edge. ``signoff sim`` of ``pd`` at the nine points: the thermometer step turns at -1.45 ps
   to +1.47 ps and B at -1.84 ps to +0.51 ps, worst at the slow corner, 85 C, and CI run K repeated them. Taken.

The binary load moved the ideal-step binary case too, whose B step had the replica's edge: its flip point went to
+2.5 ps to +3.2 ps and the 3 ps lag case read lead at the slow corner. That step now drives 1130 fF instead of
1040 fF, which gives it a 6.7% longer edge, near B's at typical, 27 C (1.052 to 1.065 in the records), and its flip
point is +0.23 ps to +0.71 ps (the same decks rerun with ngspice). The bench prints the ratio from its records
(``real_binary_edge_ratio``).

Repeated record read with too long a step, and the readout's threshold
----------------------------------------------------------------------

The first replay of the recorded period used a PWL source, whose hundreds of corners a period set breakpoints and
took 375 CPU seconds for one window (fast corner, 85 C). As a B source without breakpoints and with the deck's
50 ps largest step, the integrator ended 1.2 mV (0.3 ps) from the PWL run. With a 20 ps largest step it ended within
0.11 mV of it in 112 CPU seconds, which the bench now uses. The readout's threshold was first taken as the integrator
where ``pd_lead`` changed, but the readout follows 10 ns to 20 ns behind near its threshold, so those levels lay up
to 2 mV past it. A DC sweep of the readout gives -0.75 mV to +0.28 mV at the nine points (run K), and the
bench takes the turning point against that.
