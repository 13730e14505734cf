=====================
dubtile design review
=====================

1. Design
=========

The findings R1 to R27 come from the design review of the plan (dubtile design review, sections 2
to 5), held before any design work by reviewers who had no part in the plan. Each is a concrete
failing case worked through the plan, with the change that it caused. Where the test or run that covers a
finding is not built yet, its row on signoff/pending is named instead.

Severity is serious where a binding row of the specification fails, and moderate where a figure
loses margin or a check can pass without catching what it is meant to catch.

2. Findings
===========

The findings of the review rounds are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A complement gate built like dt_edge on inverted taps gives NOT T(n-1) AND T(n). Both gates
       of every pair rest low, and the falling trigger edge launches an inverted train over slots
       5 to 7 and the next train's slots 1 to 3.
     - serious
     - Second leaf dt_edge_bar, CB(n) = NOT T(n-1) OR T(n), from two PMOS devices.
     - ``open:bench:edge`` (all four input states); train_gap
   * - R2
     - PMOS triode output loads vary 2.5 times between ss_low_hot and ff_high_cold. Sized for the
       common-mode floor at ss_low_hot they give 61 to 84 mVpp at ff_high_cold.
     - serious
     - PMOS current-source loads from a copy of the summed tap current, slow common-mode loop.
     - monocycle_vpp at every corner; ``open:cell:dt_outload``
   * - R3
     - A five-transistor restorer with a mirror load cannot pull below about 1.25 V at 1.8 V, so
       the taps never toggle at the ff corners and fs_low_hot.
     - serious
     - Symmetrical OTA with rail-to-rail output, then a tapered inverter chain.
     - ``open:bench:restore``; the synth rows at the ff corners
   * - R4
     - The phase margin budget took the large-signal replica gain. The incremental gain at
       ff_high_cold and 300 ps is about three times higher, and the margin goes negative.
     - serious
     - Compensate at the largest incremental gain, triode nulling resistor with the Miller cap,
       gain reported by the sizing code.
     - loop_pm, loop_gain; the replica gain column of the MCML sizing report
   * - R5
     - Trims by bisection in every corner and sample need over 1,100 transients, about 275
       CPU-minutes against 90.
     - serious
     - Seeds from a committed table, no trim in CI, faults re-run only their row.
     - the sign-off run's wall time in every closing note
   * - R6
     - VCTRL on the load gates makes R_load follow the supply. A step to 1.3 V drops the 400 MHz
       swing near 205 mV.
     - serious
     - VCTRL on every tail, the replica op-amp drives the load gates (VBP).
     - swing_line_step; the tau rows at both supply ends. dt_mcml has VCTRL on its tail and VBP
       on its loads.
   * - R7
     - A trim from rest misses tau in the 400 MHz train by 5 ps at 300 ps, because each stage
       still holds part of its last transition.
     - serious
     - Trim and measure in the periodic steady state, trigger high and low 1.25 ns each, k from
       simulation.
     - the MCML sizing search and the mcml bench measure in the 400 MHz steady state; tau_300
   * - R8
     - The dynamic current of fourteen pair gates was budgeted at 0.4 mA against 0.84 to 1.1 mA.
     - moderate
     - Supply table redone, tap current 0.8 mA, I_TAP_MAX capped.
     - supply_current; ``open:bench:supply``
   * - R9
     - Loads near 1 um2 give 6.6 % swing sigma, and the worst of 18 outputs over 40 samples nears
       28 %.
     - moderate
     - Loads and tail sized for a swing sigma of at most 2.5 %.
     - the matching section of the MCML sizing; swing_mc; ``open:study:mc300``
   * - R10
     - An NMOS op-amp input pair behind 0.2 to 0.3 V followers starves its tail at ss_low_cold.
     - moderate
     - PMOS input pair, followers biased for at least 0.45 V of shift.
     - ``open:study:opamp``; loop_gain at ss_low_cold
   * - R11
     - tau taken on C(n) alone misses a skew between C(n) and CB(n), 2.5 % at 200 ps.
     - moderate
     - tau is the mean time between the crossings of C(n) and CB(n) that bound each pulse.
     - the tau rows; ``open:bench:synth``
   * - R12
     - Several planned faults could pass without catching anything: a shared mirror cell
       normalised away, a low-weight crossing, a ring the check does not cover, a redundant via.
     - moderate
     - Pair-3 tail as its own instance, pair-4 crossing, ring count checked, single replica
       strap; a Miller fault that the margin survives stays a listed miss.
     - ``open:fault:*``
   * - R13
     - A single triode PMOS load loses a third of the swing in the 400 MHz train at tt and runs out
       of gate drive at ss_low_hot before 200 ps.
     - serious
     - Poly resistor in parallel with the controlled PMOS, near 1.25 times the largest resistance
       needed.
     - dt_mcml load; the MCML sizing report at every corner; swing and tau rows
   * - R14
     - One stage per tau settles only three time constants in a 1.25 ns level, and the 300 ps
       train swing falls near 221 mV.
     - serious
     - tau spans two stages, taps on every second stage, sixteen stages in the line.
     - the MCML sizing targets 100 and 150 ps a stage; swing and tau_300; supply_current
   * - R15
     - A PMOS-only replica sets VBP for a load without the poly, and a line stage then swings
       203 mV.
     - serious
     - The replica half is taken from dt_mcml with the same poly and PMOS.
     - the swing rows; ``open:fault:replica_load_open``
   * - R16
     - A PMOS common-source restorer sees at most the 300 mV swing on its gate and takes
       microseconds to switch at sf_low_cold.
     - serious
     - Option struck; the restorer is the symmetrical OTA of R3.
     - ``open:bench:restore``
   * - R17
     - At least 154 transients of 57 s each, 146 CPU-minutes before the physical checks.
     - serious
     - Schematic VCTRL seeds from sizing, few extracted runs, faults aimed at a typical row.
     - sizing/mcml/seeds.tsv; the sign-off wall time in every closing note
   * - R18
     - With the poly in parallel the replica gain is gm_p / (1/R_poly + gds_p), 0.39 to 0.92, and
       V_SW / (Vov - V_SW) no longer applies.
     - moderate
     - The sizing code reports that gain at every corner and width; compensate at the largest.
     - the replica gain column of sizing/mcml/report.tsv; loop_gain, loop_pm
   * - R19
     - The train gap as a duration cannot fall below its limit of 0. A false train filling the
       gap, and overlapping trains, both print 0 and pass.
     - serious
     - Signed margin from the end of pulse 7 plus settling to the next pulse 1, negative on
       overlap and on a return outside the band.
     - train_gap; ``open:check:train_gap``
   * - R20
     - Half of the synth figures had no run at the trimmed width, and with 15 % more C after
       extraction the 200 ps seed run sits near 230 ps. The full count was near 94 CPU-minutes.
     - serious
     - Seeds from the extracted synthesizer (make trims), a run for every width and setting, sub-
       block benches for the rest.
     - the tau rows; ``open:study:trims``
   * - R21
     - The self-biased reference can sit at zero current from power-up, while benches that start
       from an operating point land on its conducting state.
     - serious
     - Start-up device sized at ss_low_cold; the line bench ramps VDD from 0 V with every node
       discharged.
     - swing_line_step; ``open:bench:line``
   * - R22
     - Gate feedthrough adds edge spikes that raise the peak-to-peak monocycle and that slot-centre
       shape rows do not see; idle taps still toggle.
     - moderate
     - Vpp from slot-centre samples, project row spur_pct on the output outside the two slots,
       neutralising devices where it fails.
     - monocycle_vpp; ``open:check:spur``; ``open:bench:combiner``
   * - R23
     - Two settled trains are equal whatever the memory, so a 10 % first-train difference prints 0.
     - serious
     - Start from rest and compare the first three trains.
     - train_repeat; ``open:check:train_repeat``
   * - R24
     - The Monte Carlo line of the budget was half its cost, and a stale seed table doubled the
       synth runs.
     - serious
     - 5 ps maximum step, no secant step in CI, a stale seed fails a tau row.
     - ``open:check:step_5ps``; the sign-off wall time
   * - R25
     - The run lengths left out the 0.42 to 0.49 ns from the trigger to pulse 1, so the last slot
       of the last train fell past the end.
     - moderate
     - First edge at 0, each run stops at the measured latency plus its trains.
     - ``open:bench:synth``; ``open:bench:supply``
   * - R26
     - The pair-3 tail fault patched a cell that the combiner bench did not use.
     - moderate
     - dt_taps_7 holds the combiner and one tail per pair, and every bench instantiates it.
     - ``open:fault:pair3_tail_half``
   * - R27
     - The jitter bench fed VBP from a quiet source and left out the reference and op-amp noise
       that every stage shares.
     - moderate
     - The jitter bench closes VBP with dt_replica_bias.
     - edge_jitter; ``open:bench:jitter``

3. Second reading of the plan
=============================

A second reading of the plan raised five cases, each worked by hand and without simulation. All
five held for the plan as it stood and are the findings R19 to R23 above, where the plan already
carries their fixes. None of the benches that they concern is built yet, so each is covered by its
pending row and by the measurement tests named there, which must show the failing case.

4. Findings of the sizing runs
==============================

The MCML sizing code (sizing/mcml.tcl, run at all seven locked corners and both widths) raised the
cases below against the first dt_mcml netlist and against the plan. They were found by simulation
and hand sizing from the gm/ID tables, not by an independent reviewer, so the changes to the plan
that they cause still need the review that the specification asks for.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The first loads (2 x 3/0.35 a side) gave a swing sigma of 3.83 % at ss_low_cold and
       200 ps, where a replica gain of 1.40 makes the PMOS threshold the largest term.
     - serious
     - Loads of 4 x 2.5/0.8 a side, 2.47 % at the worst corner.
     - sizing/mcml/report.tsv, sigma column; swing_mc
   * - S2
     - The first tail (2 x 5/1) kept 131 mV of saturation margin at ss_low_cold and the largest
       current, against 150 mV.
     - moderate
     - Tail of 6 x 3/1, 163 mV.
     - sizes.tsv, tail row
   * - S3
     - The first pair (2 x 1.65/0.15 a side) left more than 2 % of the tail on its off side at
       300 mV at the hot corners, and the swing there fell near 281 mV.
     - moderate
     - Pair of 2 x 3.8/0.15 a side. The hand sizing asks 4.4, which stays a listed miss.
     - test_mcml_sizing.py (xfail)
   * - S4
     - Loads sized for matching add 14 to 23 fF of triode gate-drain capacitance. C at tt and
       200 ps is 52 fF in the schematic and about 74 fF with junctions and wiring, and the line
       draws 2.0 mA at tt and 2.5 mA at ss_low_hot in the schematic, against 1.5 mA in the
       supply table of the plan.
     - moderate
     - None yet. R9 foresaw a node near 75 fF. The supply table is recounted with the first
       extracted line.
     - supply_current; ``open:study:budget``
   * - S5
     - With C held near 38 fF the joint sizing diverges: less C lowers the 300 ps current, which
       lengthens the poly, which raises the PMOS share and gain at 200 ps, which needs more
       matching area and adds C.
     - moderate
     - The stage keeps an nfet gate capacitor of 2.05/1.2 on each output (19 fF, 31 to 54 % of
       C). This departs from the plan, which adds no capacitor to a stage node.
     - ``open:review:node_capacitor``
   * - S6
     - At ss_low_hot and 200 ps the schematic already sets VBP to 58 mV. The extracted node adds
       about 40 % to C, so the load can run out of drive there before 200 ps.
     - serious
     - None yet. The line with its replica bias must show the reach at that corner.
     - tau_200 at ss_low_hot; ``open:study:reach``
   * - S7
     - The replica gain spans 0.34 (ff_high_cold, 300 ps) to 1.48 (sf_low_cold, 200 ps), wider
       than the 0.39 to 0.92 of R18, so 50 dB of loop gain needs about 60 dB from the op-amp.
     - moderate
     - Op-amp sized for 60 dB at the smallest gain and compensated at the largest.
     - loop_gain, loop_pm; ``open:study:opamp``
   * - S8
     - The kit's sf section gives a fast lvt nfet and a slow lvt pfet (an operating point at
       0.8 V and 27 C: 105 against 81 uA for a 3/0.35 nfet, 32 against 55 uA for the pfet), the
       reverse of its name. The locked sf_low_cold and fs_low_hot corners therefore get the
       opposite device mix to the one that their names suggest.
     - moderate
     - The locked corners stand as written. The crossings study runs both mixes cold and hot.
     - ``open:study:crossings``
