=====================
dubtile sizing report
=====================

1. Design
=========

Every block of the signal path is sized by Tcl code in sizing/, from the gm/ID tables of the kit's
lvt devices (sizing/gmid/) and from plain ngspice runs on the schematic under Tcl control. Each
script writes its report next to itself and names itself as the generator. The figures below come
from those reports as committed, and the tables of sections 2 and 8 are written into this document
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
   * - sizing/opamp.tcl
     - sizing/opamp/
     - replica-loop op-amp, its folded-cascode variant and the loop-gain runs
   * - sizing/reference.tcl
     - sizing/reference/
     - swing-reference candidates over the matrix, the locked corners and the crossings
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
.. written by sizing/budget.tcl from sizing/taps/weights.tsv
.. (make budget)

The best fit of the monocycle has sigma = tau / 2.1618, centred at 5.000 tau, and that of
the 5th derivative has sigma = tau / 1.2525, centred at 5.000 tau, where slot n runs
from n tau to (n + 1) tau. Rectangular pulses leave a relative rms residual of 38.48 % and
41.56 % of the target. The weights, normalized to the largest, and the tap input currents
for a 0.8 mA full tail are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 8 21 21 21 21

   * - n
     - sign
     - g, monocycle
     - input (uA)
     - g, 5th derivative
     - input (uA)
   * - 1
     - -
     - 0.0000
     - 0.000
     - 0.0000
     - 0.000
   * - 2
     - +
     - 0.0001
     - 0.005
     - 0.0216
     - 1.082
   * - 3
     - -
     - 0.0000
     - 0.000
     - 0.4181
     - 20.907
   * - 4
     - +
     - 1.0000
     - 50.000
     - 1.0000
     - 50.000
   * - 5
     - -
     - 1.0000
     - 50.000
     - 1.0000
     - 50.000
   * - 6
     - +
     - 0.0000
     - 0.000
     - 0.4181
     - 20.907
   * - 7
     - -
     - 0.0001
     - 0.005
     - 0.0216
     - 1.082

.. generated taps end

3. Delay stage
==============

The MCML stage is sized by sizing/mcml.tcl at all seven locked corners and both widths, with the
results in sizing/mcml/summary.txt and the findings in the design review (section 4). Its line
current and tail current at each corner enter the supply budget of section 8, and its pair and
tail the headroom table.

4. Combiner and output loads
============================

Each combiner pair steers a 0.8 mA tail, copied 1:16 from its tap input by a mirror of sixteen
units and one reference unit. sizing/combiner.tcl sizes the pair, the mirror unit and the output
loads from the gm/ID tables, with the low gate level taken as 0.6 V (the edge gates hold a low gate
near the threshold voltage of their PMOS pass device), and then runs the cells at every locked corner. Its results
are in sizing/combiner/summary.txt, and its subcircuits in sizing/combiner/cells.spice.

The devices are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - block
     - devices
     - reason
   * - dt_pair
     - nfet_01v8_lvt, 4 x 4/0.15 a side
     - full switching of 0.8 mA at 1.3 V, 20 fF of gate a side, under 0.003 % of the tail on
       the off side
   * - dt_mirror_unit
     - nfet_01v8_lvt, 4 x 1.65/1.2
     - least area for a 2 % tail sigma (1.7 % by hand) with 100 mV under the pair source
   * - main loads
     - pfet_01v8_lvt, 3 units of 16 x 5/0.35 a side
     - 3/16 of the summed tap current a side, from the load diode
   * - trim loads
     - pfet_01v8_lvt, 5 units of 16 x 5/0.35 a side
     - gate on the common-mode amplifier, nominally 5/8 of a side
   * - load diode
     - pfet_01v8_lvt, 1 unit of 16 x 5/0.35
     - fed by one extra mirror unit on each tap's gate line, so it carries the summed input
       current
   * - common-mode loop
     - two res_xhigh_po sense resistors (about 20 kohm each), a five-transistor amplifier at
       2 uA, 20 x 20 um cap_mim_m3_1
     - reference 0.508 V below VDD, the middle of the window that the runs share at 1.3 V

The output loads are current sources, so the differential output resistance is close to the
100 ohm load. eta is the change of the differential output at the slot centre when one straight
pair switches, over I_tail times 100 ohm, with the dt_outload draft and 200 fF on each output. It
comes out at 1.01 to 1.07 at 200 ps and 0.98 to 1.01 at 300 ps, above the plan's 0.7, because the
current-source loads leave little of the step to the output capacitance and the tail node still
recharges at the 200 ps slot centre. At the 0.8 mA design tail the monocycle estimate 2 eta I 100 ohm is
157 to 171 mV at 200 ps and 151 to 161 mV at 300 ps over the locked corners, and at the datasheet
tail that the supply sets (section 8.1) it is 124 mV at least (section 8.4). The two-pair monocycle
run (pairs 4 and 5) agrees with the estimate within 2.3 % at tt and at ss_low_cold.

The common-mode loop holds the outputs at 0.79 V at the 1.3 V corners, with a unity-gain frequency
of 5.2 to 12.5 MHz and 84.6 to 87.5 degrees of phase margin, and settles within 2 % of a 20 mV step
in 45 to 113 ns. At ss_low_hot with the equal-weight train its window runs from 0.737 to 0.908 V.
At ff_high_hot the level that it holds (1.293 V) sits 2 mV above the bottom of that corner's window.

With one 0.8 mA pair alone, the main loads supply more than the whole tail at ff_high_hot and
fs_low_hot, where the lvt load diode runs near 0.1 V of source-gate voltage in weak inversion. The
trim loads then turn off and the common mode sits 75 mV and 247 mV above the reference. That case
is a listed miss (tests/test_combiner_sizing.py, strict xfail). A smaller main share, longer loads
or a diode drain held near the output level are the candidate fixes for dt_outload.

5. Restorer and edge gates
==========================

Each tap passes through a restorer, a symmetrical OTA whose NMOS input pair takes the two outputs
of its MCML stage, followed by an inverter chain that gives the tap T and its complement TB as
CMOS levels. dt_edge forms C(n) with a PMOS pass device and an NMOS pull-down, and dt_edge_bar forms
CB(n) with a PMOS pull-up and a PMOS pass device gated by TB(n-1). sizing/restore.tcl sizes them
from the gm/ID tables and runs four restorers and three gate pairs together, so that the measured
slice and its two taps carry every load they have in the synthesizer. Its results are in
sizing/restore/summary.txt and its subcircuits in sizing/restore/cells.spice.

The devices are given in the following table, as fingers times finger width over length in um.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - part
     - devices
     - rule
   * - restorer input pair
     - nfet_01v8_lvt, 2 x 1/0.15 a side
     - at most 5 % of the tail on the off side at 300 mV, ss_low_hot
   * - restorer tail
     - nfet_01v8_lvt, 6 x 1.5/0.5 on VBN
     - 60 uA from 10 uA into one finger
   * - diode loads and copies
     - pfet_01v8_lvt, 4/0.35 and 2 x 4/0.35
     - copies 2 to 1, 120 uA on average with the tap high and low
   * - NMOS mirror
     - nfet_01v8_lvt, 2 x 1/0.15 each
     - 120 uA at gm/ID 6 /V
   * - inverter chain to T
     - four stages, last pfet_01v8_lvt 6 x 4/0.35, nfet_01v8_lvt 2 x 1.5/0.15
     - T and two 30 fF gates to VDD/2 in 65 ps at ss_low_cold, inner fanout 2.6 to 3.1
   * - dt_edge
     - pass pfet_01v8_lvt 2 x 4/0.35 (body on A), pull-down nfet_01v8_lvt 1.5/0.15
     - C to VDD/2 in 80 ps at ss_low_cold
   * - dt_edge_bar
     - pass pfet_01v8_lvt 2 x 3/0.35 (body at VDD), pull-up pfet_01v8_lvt 1/0.35
     - pass 0.75 times the dt_edge pass

The pair gate load is the combiner pair's 20 fF with 10 fF of wiring. A first sizing for the plan's
100 fF drew 0.61 mA a slice at tt, so the chain and the gates were sized again for 30 fF. Every run
is repeated at twice that load (60 fF) as a check.

The runs cover the 20 points of the 5 x 2 x 2 matrix and the seven locked corners, at both widths,
with a 400 MHz tap train (levels VDD and VDD - 0.3 V, 60 ps edges). At 30 fF every point meets its
limits. T stays within 15 mV of VSS and 6 mV of VDD, TB within 30 mV and 13 mV, and the OTA output
Y within 42 mV of VSS and 59 mV of VDD (sf_1v3_125). The pair sees a C/CB difference at least 89 mV
above the level that leaves 1 % of its tail on the low side. At 60 fF the pulse falls short of that
level at 200 ps at twelve of the fourteen 1.3 V points and corners and in the 1.5 V runs of the ss
and sf corners, and at 300 ps at five ss and sf points at 1.3 V. That check is a listed miss
(design review, section 4).

The latency from the tap crossing to the C/CB crossing that starts a pulse is 442 ps
(ff_high_cold) to 855 ps (ss_low_hot, 300 ps). The width between the C/CB crossings differs from
two stage delays by -84 ps (sf_low_cold, 200 ps) to +42 ps (fs_low_hot, 300 ps), because the pulse
ends on the NMOS pull-down and the PMOS pass device and starts on two PMOS pass devices. The VCTRL
trim absorbs it at each corner, and at sf_low_cold and 300 ps it asks the line for about 184 ps a
stage instead of 150 ps.

One slice draws 0.25 to 0.35 mA at 1.5 V and 400 MHz over the locked corners, of which the
restorer's static share is 0.11 to 0.16 mA.

6. Replica loop and op-amp
==========================

The replica half of dt_mcml (the same poly and PMOS load from VDD to VR, the input device held on, a
tail on VCTRL) is held by dt_opamp, which compares VR with VREF through two matched nfet_03v3_nvt
followers and drives the load gates VBP of the line and the replica. sizing/opamp.tcl sizes it from
the gm/ID tables and from small kit-model runs for the followers and the MIM, and runs the loop with
Tian's loop-gain probe between the op-amp output and VBP. In each run the VBP load is sixteen dt_mcml
stages and the replica, VCTRL is the stage's seed at that corner and width, VREF is an ideal source
at VDD - 0.3 V and the bias IB is an ideal 5 uA. Its results are in sizing/opamp/summary.txt and its
subcircuits in sizing/opamp/cells.spice.

The devices of dt_opamp are given in the following table, as fingers times finger width over
length in um.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - part
     - devices
     - rule
   * - input followers
     - nfet_03v3_nvt 0.42/0.9 at 10 uA each
     - at least 0.45 V of shift at every corner (0.480 V at sf_low_cold)
   * - first stage
     - PMOS pair 4 x 5/1 a side (body on VDD), tail 4 x 5/1 at 5 uA, NMOS mirror 2 x 5/1.2
     - gain and a low tail saturation voltage
   * - second stage
     - NMOS 8 x 5/1.2 at 10 uA, PMOS load 8 x 5/1
     - the mirror's current density, drives VBP
   * - compensation
     - 6 cap_mim_m3_1 units of 10 x 10 um (1236 fF at tt), nulling nfet_01v8_lvt 1.5/1 with its
       gate at VDD
     - 55 degrees at the largest replica gain (1.483, sf_low_cold, 200 ps)

The op-amp with its followers and IB draws 0.045 to 0.050 mA at 1.5 V. The probe runs give a loop
gain of 50.9 to 62.3 dB and a phase margin of 65.9 to 106.7 degrees at eleven of the fourteen corner
and width settings, with a unity-gain frequency of 1.7 to 6.2 MHz, and a DC swing error under 1.6 mV
at every setting.
The loop gain falls short of 50 dB at ss_low_hot and 200 ps (22.6 dB), where VBP sits at 62 mV and
the second stage leaves saturation, and at fs_low_hot (42.7 dB at 200 ps and 47.4 dB at 300 ps),
where the input pair keeps only 70 to 80 mV over its saturation voltage. The input tail sits 11 mV
into triode at sf_low_cold. A larger follower current helps sf_low_cold and hurts fs_low_hot, so the
input window needs another shift scheme or a lower-Vgs mirror. These are listed misses.

The two-pole estimate of the sizing code (with the nulling zero) agrees with the probe within
5 % in crossover and 1 degree in margin at tt, and within a factor of 1.5 and 12 degrees at every
setting but sf_low_cold and ss_low_hot at 200 ps, where it puts the crossover 1.8 to 1.9 times too
high. With half of the Miller cap units the margin stays above 55 degrees at thirteen of the
fourteen settings and falls to 47.5 degrees at ff_high_cold and 200 ps, so the halved-cap fault can
fail loop_pm at that corner.

The folded-cascode variant dt_opamp_fc, sized by the same code with the same followers and bias,
reaches 50 dB at four of the fourteen settings only (0.8 to 57.2 dB, 83.9 to 154.5 degrees), because
its cascodes leave saturation at every 1.3 V corner and at ff_high_hot. Its rows are stretch rows.

7. Swing reference
==================

The replica loop holds the swing at VDD - VREF, so the reference must give a 300 mV drop below VDD
that follows neither the supply nor process and temperature. sizing/reference.tcl sizes two
candidates and runs them at 38 points: the 20 points of the 5 x 2 x 2 matrix, each process at 1.5 V
and 27 C, the seven locked corners with their resistor corners, and six crossings of the poly
against the transistors (ss with low poly, ff with high and with low poly). Its results are in
sizing/reference/summary.txt and its subcircuits in sizing/reference/cells.spice.

dt_reference is a self-biased threshold-difference core. A wide nfet_01v8_lvt diode (31 x 5/0.9)
and an nfet_03v3_nvt follower (5/0.9) carry equal currents through a PMOS mirror, and the poly
(res_xhigh_po, 75 kohm) turns their gate-voltage difference dV into a 4 uA core current. A second
native follower copies dV onto half that poly and sinks the current through an equal poly from VDD,
so V_SW = dV R2 / R3 below VDD with matched units. A start-up inverter holds a start-up device on
while the core is off, and one copy of the core current leaves as the op-amp's bias.

The study departs from architecture section 6 in two ways. In the kit models the core's dV rises
with temperature, because the native's source sits at dV and the poly's negative coefficient raises
the core current, so the weak-inversion term of the lvt diode at 1/31 of the native's density is
subtracted inside the core instead of added by a separate pair. The native device nfet_03v3_nvt,
which the specification lists as the op-amp's follower, is used in the reference core as well,
which is a use beyond that list.

The MOS-only candidate dt_reference_mos takes the drop across a pfet_01v8_lvt diode in weak
inversion fed from the same core. The drop of both candidates over the points run is given in the
following table, in mV.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - candidate
     - matrix
     - 1.5 V, 27 C
     - locked corners
     - crossings
   * - dt_reference
     - 272.7 to 339.3
     - 281.9 to 328.4
     - 272.7 to 321.9
     - 285.4 to 324.4
   * - dt_reference_mos
     - 23.9 to 602.8
     - 168.8 to 454.9
     - 23.9 to 589.7
     - 50.5 to 537.7

dt_reference stays within 13.1 % of 300 mV at every point (339.3 mV at sf, 1.8 V, -40 C, and
272.7 mV at fs, 1.3 V, 125 C). Its supply term is 34 mV/V on average, from drain-induced barrier
lowering in the native followers, whose model bins stop at 0.9 um of length, and its temperature
drift is -18 uV/K. The MOS-only candidate moves by about -1.9 mV/K and leaves the band at most
points, so dt_reference is the choice.

The mismatch sigma of the drop is 3.58 mV by hand from the kit's matching constants, mostly the
output follower's threshold, and 2.45 mV in a 40-copy mismatch run at tt with a fixed seed. With
2 % of the swing set aside for the loop's own error (a figure to be replaced by the loop runs) and
three sigma of the hand figure, the reference's own share of the 15 % is 9.42 %, or 271.8 to
328.2 mV. dt_reference exceeds that share at sf, 1.8 V (339.3 mV at -40 C and 337.0 mV at 125 C)
and at sf, 1.5 V, 27 C (328.4 mV). No candidate holds 300 mV within 15 % less the loop's error and
mismatch over every point, and that stands as an open item. A cascode on the native followers is
the first fix to try for the supply term.

The division of the band leaves out the offset of the op-amp's two input followers
(nfet_03v3_nvt, 0.42/0.9 um), which enters VR - VREF directly. That offset is several times the
2 % set aside for the loop's own error, and in the closed loop with the extracted dt_line_16 the
follower mismatch alone takes the swing outside its band over the mismatch samples of swing_mc.

Each locked corner was started from every node at 0 V with VDD ramped over 10 us. Every core
reached its operating point, and the start-up device then carries under 0.1 nA. The same runs
without the start-up device also started, because the native conducts below threshold with its
gate at 0 V and the mirror grows that current, so these runs do not show the zero-current state
that the device guards against.

8. Budgets
==========

.. generated budget start
.. written by sizing/budget.tcl from sizing/taps/weights.tsv, sizing/mcml/report.tsv and the budget.tsv files of sizing/restore, sizing/combiner, sizing/opamp and sizing/reference
.. (make budget)

8.1 Tap current
---------------

Each tail is a 16-unit mirror with one reference unit, so M = 16, and the combiner is sized for a
0.80 mA tail (50.0 uA of input). I_TAP_MAX is the largest tap input at which
the equal-weight train stays 10 % under the supply limit at the worst
corner and width, and at which every pair still switches its whole tail with the mirror in saturation
at 1.3 V. The supply gives 41 uA (fs_low_hot, 200 ps) and the headroom 57 uA (ss_low_hot), so I_TAP_MAX is 41 uA, set by the supply row. The full tap of every datasheet setting (g = 1) is 41 uA, I_TAP_MAX itself, so the equal-weight train of the supply row runs at I_TAP_MAX, and each tail carries 0.656 mA at g = 1.

8.2 Supply current
------------------

The supply row of the specification holds at 1.5 V and 400 MHz for every datasheet setting, with the
tap input currents counted. The delay-line and replica figures come from the MCML chain runs at each
corner's own supply, because the trimmed tail current is set by the delay and not by VDD. The bias
line is the op-amp and followers of the loop runs and the chosen swing reference, and the load copy
is taken at its equal-weight figure for every setting. The current at the typical corner and 200 ps is given in the following table, in mA.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - item
     - monocycle
     - 5th derivative
     - equal weight
   * - delay line, 16 stages
     - 2.021
     - 2.021
     - 2.021
   * - replica tail
     - 0.126
     - 0.126
     - 0.126
   * - reference, op-amp and followers
     - 0.067
     - 0.067
     - 0.067
   * - restorers, inverter chains and edge gates, 8 slices
     - 2.278
     - 2.278
     - 2.278
   * - pair gates with 10 fF of wiring, less the slice bench's 30 fF
     - 0.000
     - 0.000
     - 0.000
   * - combiner tails
     - 1.312
     - 1.889
     - 4.592
   * - tap input currents (1:16 mirrors)
     - 0.082
     - 0.118
     - 0.287
   * - load copy and common-mode loop
     - 0.360
     - 0.360
     - 0.360
   * - total
     - 6.247
     - 6.860
     - 9.732

The total of each setting at every corner and both widths is given in the following table, in mA against the limit of 12 mA.

.. list-table::
   :header-rows: 1
   :widths: 25 15 20 20 20

   * - corner
     - tau (ps)
     - monocycle
     - 5th derivative
     - equal weight
   * - tt
     - 200
     - 6.25
     - 6.86
     - 9.73
   * - tt
     - 300
     - 5.16
     - 5.78
     - 8.65
   * - ss_low_hot
     - 200
     - 6.77
     - 7.38
     - 10.25
   * - ss_low_hot
     - 300
     - 5.61
     - 6.22
     - 9.10
   * - ss_low_cold
     - 200
     - 5.59
     - 6.21
     - 9.08
   * - ss_low_cold
     - 300
     - 4.77
     - 5.39
     - 8.26
   * - ff_high_cold
     - 200
     - 5.82
     - 6.43
     - 9.30
   * - ff_high_cold
     - 300
     - 5.01
     - 5.62
     - 8.49
   * - ff_high_hot
     - 200
     - 7.19
     - 7.80
     - 10.67
   * - ff_high_hot
     - 300
     - 6.01
     - 6.62
     - 9.50
   * - sf_low_cold
     - 200
     - 5.58
     - 6.20
     - 9.07
   * - sf_low_cold
     - 300
     - 4.84
     - 5.45
     - 8.33
   * - fs_low_hot
     - 200
     - 7.24
     - 7.85
     - 10.72
   * - fs_low_hot
     - 300
     - 6.13
     - 6.75
     - 9.62

The largest total is 10.72 mA (equal-weight train, fs_low_hot, 200 ps).

8.3 Headroom at 1.3 V
---------------------

Every stack keeps its devices in saturation at 1.3 V. The margin over the saturation voltage
(2 I / gm for the delay stage, from the gm/ID tables) at each 1.3 V corner is given in the following
table, in V. The delay stage is taken at 200 ps, its larger current, and the combiner with the
equal-weight train at its 0.80 mA design tail. The op-amp stack is sized separately.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - stack
     - ss_low_hot
     - ss_low_cold
     - sf_low_cold
     - fs_low_hot
   * - delay stage tail
     - 0.189
     - 0.320
     - 0.432
     - 0.192
   * - delay stage pair, on side
     - 0.252
     - 0.360
     - 0.262
     - 0.263
   * - restorer tail
     - 0.141
     - 0.153
     - 0.254
     - 0.151
   * - restorer input pair
     - 0.205
     - 0.144
     - 0.001
     - 0.411
   * - combiner PMOS load
     - 0.176
     - 0.278
     - 0.284
     - 0.104
   * - combiner pair
     - 0.099
     - 0.229
     - 0.141
     - 0.117
   * - combiner tail mirror
     - 0.092
     - 0.177
     - 0.271
     - 0.097

The tightest stack is the restorer input pair at sf_low_cold, with 1 mV.

8.4 Monocycle amplitude
-----------------------

The monocycle's Vpp is estimated as 2 eta I 100 ohm with eta from the steering run of one pair at
each corner, at 0.80 mA, and scaled to the 0.656 mA tail of
the datasheet setting. The estimate at each corner is given in the following table, against the
limit of 100 mV.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - corner
     - eta, 200 ps
     - Vpp (mV), 200 ps
     - eta, 300 ps
     - Vpp (mV), 300 ps
   * - tt
     - 1.063
     - 137.8
     - 0.992
     - 128.5
   * - ss_low_hot
     - 1.071
     - 134.3
     - 1.008
     - 126.4
   * - ss_low_cold
     - 1.061
     - 132.4
     - 0.993
     - 124.0
   * - ff_high_cold
     - 1.032
     - 138.2
     - 0.983
     - 131.5
   * - ff_high_hot
     - 1.047
     - 140.1
     - 0.989
     - 132.2
   * - sf_low_cold
     - 1.012
     - 128.7
     - 0.981
     - 124.9
   * - fs_low_hot
     - 1.064
     - 134.2
     - 0.993
     - 125.3

The smallest estimate is 124.0 mV (ss_low_cold, 300 ps). The common-mode loop holds the
outputs inside a window of 0.737 to 0.908 V at ss_low_hot with the
equal-weight train.

8.5 Common-mode loop
--------------------

The common-mode loop must stay far below the pulse spectrum. The monocycle's spectrum rises to
20 dB under its peak at 0.08 GHz at 300 ps, its lowest, while the loop crosses unity gain
at 12.48 MHz at most (sf_low_cold). The level that the loop holds
with the equal-weight train, its unity-gain frequency and its phase margin at each corner are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - corner
     - level (V)
     - unity gain (MHz)
     - phase margin (deg)
   * - tt
     - 0.992
     - 9.44
     - 85.2
   * - ss_low_hot
     - 0.791
     - 6.76
     - 85.8
   * - ss_low_cold
     - 0.792
     - 11.58
     - 84.6
   * - ff_high_cold
     - 1.293
     - 12.02
     - 84.9
   * - ff_high_hot
     - 1.293
     - 6.62
     - 86.6
   * - sf_low_cold
     - 0.792
     - 12.48
     - 84.7
   * - fs_low_hot
     - 0.793
     - 5.24
     - 87.5

8.6 Timing at 400 MHz
---------------------

A train of seven slots repeats every 2500 ps. The latency from the trigger edge to
the start of pulse 1 is one stage delay (stage 0) plus the restorer and edge-gate latency of the
slice runs. The output settles within 10 % in about 23 ps after pulse 7 (ln 10 times
50 ohm and 200 fF). The timing at each width is given in the following table, in ps, with the
latency at its slowest corner.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 20 24 16

   * - tau
     - train
     - gap
     - gap less settling
     - latency to pulse 1
     - end of slot 7
   * - 200
     - 1400
     - 1100
     - 1077
     - 949 (ss_low_hot)
     - 2349
   * - 300
     - 2100
     - 400
     - 377
     - 1005 (ss_low_hot)
     - 3105

The gap of the table holds only where the tap spacing equals tau. Where the edge gates shorten
the slot, the VCTRL trim spaces the taps wider than tau (section 5), so the train lasts longer
than seven tau. At sf_low_cold and 300 ps the gap between trains then nearly closes.

.. generated budget end
