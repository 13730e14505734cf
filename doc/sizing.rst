=====================
dubtile sizing report
=====================

1. Design
=========

Every block of the signal path is sized by Tcl code in sizing/, from the gm/ID tables of the kit's
lvt devices (sizing/gmid/) and from plain ngspice runs on the schematic under Tcl control. Each
script writes its report next to itself and names itself as the generator. The figures below come
from those reports as committed, and the tables of sections 2 and 6 are written into this document
by sizing/budget.tcl (`make budget`).

The scripts and their reports are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - script
     - report
     - contents
   * - sizing/taps.tcl
     - sizing/taps/weights.tsv
     - tap weights g(n) of both datasheet settings from the pulse equation
   * - sizing/mcml.tcl
     - sizing/mcml/
     - delay stage sizes, VCTRL range, replica gain, line current at every locked corner
   * - sizing/combiner.tcl
     - sizing/combiner/
     - combiner pair, tail mirror unit, output loads and common-mode loop
   * - sizing/restore.tcl
     - sizing/restore/
     - restorer, inverter chain and the two edge gates over the 5 x 2 x 2 matrix
   * - sizing/budget.tcl
     - this document
     - supply, tap-current limit, headroom, amplitude and timing budgets

2. Tap weights
==============

The output is p(t) = sum over n = 1..7 of (-1)^n g(n) e(t - n tau), with e(t) a rectangle of width
tau. The target is the first (monocycle) or fifth derivative of a Gaussian. g(n) >= 0 is the
non-negative least-squares fit of the signed rectangles to the target, over the Gaussian's sigma
and the time offset of the taps. The offset is searched over one period of the sign pattern
around the middle of the seven taps (3.5 to 5.5 tau), so the fit cannot slide to another pair of
taps with the same shape. A target for which the fit leaves more than 60 % of its rms value is
rejected as one that no weight set can fit.

sizing/taps.tcl solves the fit on sampled slot integrals with the Lawson and Hanson active-set
method. The numpy pulse model (checks/pulse_model.py) computes it on its own from the closed-form
slot integrals of the Gaussian's derivatives, and tests/test_taps.py holds the two within 1 %.

.. generated taps start
.. generated taps end

3. Delay stage
==============

The MCML stage is sized by sizing/mcml.tcl at all seven locked corners and both widths, with the
results in sizing/mcml/summary.txt and the findings in the design review (section 4). Its line
current and tail current at each corner enter the supply budget of section 6, and its pair and
tail the headroom table.

4. Combiner and output loads
============================

5. Restorer and edge gates
==========================

6. Budgets
==========

.. generated budget start
.. generated budget end
