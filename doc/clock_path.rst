Clock path
==========

The clock enters the macro at ``clk`` and passes a two-stage root, four branches and twenty leaves before it
reaches the 17 delay buffers. Each buffer drives the clock inputs of its group's cells. A thermometer group and MSB0
have one cell, so each of their buffers also carries a dummy clock load (``sulvane_clock_dummy``) that gives it the
binary group's four-cell load. Every stage after the root is sized for matching as well as for drive, because its
mismatch between groups adds to the untrimmed skew.

Power and skew by device
------------------------

The power figures come from a scratch copy of the ``power`` bench at typical (``tt_1p20V_27C``, the 30 ns of the
sine at bin 31, every trim code at 8, detector off) in which each part of the clock path sat on a ``dvdd`` source of
its own and each dummy load and cell clock input had a current probe. A stage's supply power includes the charging of
the inputs it drives. The dummy loads and the cells' clock inputs draw their power through the delay buffers, so it
was measured as the charge into each input times the supply, and is taken out of the buffers' own figure.

The skew column is each block's share of the untrimmed sigma per group, from the scratch bench of 32 groups with
mismatch in one block at a time (typical, 27 C, code 8), which the design failures record describes under "Untrimmed
spread, third attempt". That bench did not separate the root from the branches, nor the dummy loads and cell clock inputs
from the buffer and cell they belong to.

.. list-table::
   :header-rows: 1

   * - Device
     - Instances
     - Size
     - Power (mW)
     - Untrimmed sigma per group (ps)
   * - Clock input buffer (``sg13g2_buf_8``), driving the macro's ``clk`` pin and the front end's clock pins
     - 1
     - kit cell
     - 0.41
     - none, common to every group
   * - Tree root (``sg13g2_inv_4``, then ``sg13g2_inv_16`` with 40 fF of trunk)
     - 1
     - kit cells
     - 0.45
     - none, common to every group
   * - Branches (``sg13g2_inv_16``, 30 fF each)
     - 4
     - kit cell
     - 0.68
     - 0.38 (root and branches)
   * - Leaves (``sg13g2_inv_4``), 17 groups and 3 dummy leaves
     - 20
     - kit cell
     - 0.40
     - 0.39
   * - Delay buffers (``sulvane_delay``), own switching
     - 17
     - output stage of 30u PMOS and 15u NMOS in four devices each, restoring inverter of 2u PMOS and 1u NMOS
     - 4.05 (0.24 each)
     - 2.2, of which 1.67 from the restoring PMOS
   * - Dummy clock loads (``sulvane_clock_dummy``)
     - 16
     - 38.7u/0.13u PMOS and 54.7u/0.13u NMOS gates, 24 fF
     - 3.60 (0.225 each)
     - not measured apart
   * - Cells' clock inputs (``sulvane_latch``, with 8 fF of wire)
     - 20
     - 9.2u PMOS and 12.15u NMOS of gate per cell, at 0.13u
     - 1.46 (0.073 each)
     - 0.67 with the rest of the flip-flop and driver
   * - Clock path in all
     -
     -
     - 11.05
     - 2.5 per group

The clock path takes 11.05 mW of the 17.09 mW on ``dvdd``. The cells' flip-flops and drivers take another 3.54 mW
and the gate-level front end 2.47 mW, and the bias 0.04 mW. With ``avdd`` at 10.71 mW the macro and front end draw
27.80 mW, against 30 mW in the specification and 27 mW in the plan's budget.

The cells and the front end also switch clock nodes of their own. A second scratch run with the code held at 128
(no data toggling, same corner) left 0.81 mW in the 20 cells (0.041 mW each, the flip-flop's clock inverter and
clocked gates) and 1.35 mW in the front end, while the clock path's figures moved by less than 0.06 mW. Counted
with those, the clock costs about 13.2 mW.

Reducing the power
------------------

The dummy loads are the largest item that carries no function of its own. Each one holds about three cells' worth
of clock charge (0.225 mW against 0.073 mW for a cell's clock input), so that a one-cell group's buffer sees the same
load as the binary group's buffer with its four cells. If the binary group's buffer gets an output stage scaled for
four cells, the one-cell groups' buffers can keep a smaller stage and the dummies can shrink or go, which saves up to
3.6 mW and part of the 15 output stages. Any such change must keep the binary group switching within 1 ps of the
thermometer groups at code 8 at typical (``calibration``), and must pass ``ddb`` for both buffers. It has not been
made.

One scratch run tried the extreme case at typical. With the 16 dummies removed and each one-cell group's output
stage cut to one of its four devices, ``dvdd`` fell from 17.09 mW to 11.63 mW. The one-cell groups' clocks then
rose 38 ps earlier against B's (scratch timing run of 16 ns at code 8, clocks timed at half the supply), so the
stage that replaces the dummy must be sized by simulation rather than by the cell count.
