===============
dubtile benches
===============

1. Design
=========

Every bench is a plain ngspice deck with a control block, run by sign-off on the extracted cells at
the corners that its rows name. The leaf benches (the ``*_char.sp`` decks of benches/) carry the project rows of
signoff/dubtile.toml at the typical corner, each row with its reason. The combiner bench of the
specification drives dt_taps_7 and is described in section 3. The other benches of the
specification need blocks that are not built yet (synth, supply, loop, loop_fc, mc, line, model
and jitter), and each stands on signoff/pending.

Every deck prints a figure only when each measurement that it rests on was found, so that a row
whose measurement fails finds no figure and fails. A failed ``meas`` in ngspice keeps the old value
of its vector, so each result starts as a two-element vector and counts as found only once a
measurement has replaced it. A window that runs past the end of a run counts as not found, and
mirror16 prints its lowest output voltage only where the 2 % departure lies inside its sweep.
tests/test_bench_decks.py runs each deck on small stand-in cells built to miss each measurement.

The benches that exist are listed in the following table, with the wall time of one
`signoff sim CONFIG BENCH --corner tt` run on this machine (extraction included).

.. list-table::
   :header-rows: 1
   :widths: 18 30 30 22

   * - bench
     - cell
     - figures
     - one run
   * - mcml
     - dt_mcml, six-stage chain
     - stage delay and swing at 100 and 150 ps
     - 9.3 s
   * - pair
     - dt_pair
     - input offset sigma, 40 fixed-seed samples
     - 7.4 s
   * - mirror
     - dt_mirror_unit
     - copy error at the typical pair source
     - 3 s
   * - restore
     - dt_restore
     - T levels and delays at 1.3 and 1.8 V
     - 6 to 8 s
   * - edge
     - dt_edge and dt_edge_bar
     - C and CB levels in four states, four delays, 10-90 % times and steepest slopes
     - 2.2 s
   * - mirror16
     - dt_mirror_16
     - copy error at the typical pair source, lowest output voltage
     - 3 s
   * - line16
     - dt_line_16
     - stage delay and swing at 100 and 150 ps
     - 46 s
   * - combiner
     - dt_taps_7
     - tap weights and signs of both settings, monocycle Vpp and spur, steering of pair 4
     - 17 s

2. Synth bench rules
====================

The synth bench drives the extracted dt_synth7 at every locked corner. Its measurements follow the
rules below, which come from the design review (R19, R22, R23 and R25), and each has a test of the
measurement code on a waveform built to fail it.

The train gap (train_gap_ps) is a signed margin between train k and train k+1. Train k ends at the
crossing that ends its pulse 7 plus the time that the differential output then takes to settle
within 10 % of its peak-to-peak value around rest. Train k+1 starts when its pulse 1 starts to
drive its pair, which is when C1 or CB1 leaves its rest level. An excursion from the band counts as
train k's when it is open at the end of pulse 7 or begins before train k+1 starts. The pair of
pulse 1 steers shortly before its C1/CB1 crossing, and the excursion that it starts is therefore
train k+1's, not an overlap. The figure is the quiet time from the end of train k to the first
excursion after it. Trains overlap when the excursion open at the end of pulse 7 is still open at
the crossing that starts pulse 1 of train k+1, and the figure is then that crossing minus the end
of train k, which is negative. Where an excursion of train k begins after the end of train k, the
figure is minus the time that such excursions spend outside the band, so a false train launched
by the falling trigger edge fails the row.

The monocycle's Vpp (mono_vpp_mv) is the differential output at the centre of slot 4 minus that at
the centre of slot 5, where a slot is the interval between the two crossings of C(n) and CB(n)
that bound pulse n. The project row spur_pct limits the largest differential output of the
monocycle setting outside its two slots to 10 % of its Vpp. Its window starts at slot 1 and ends a
quarter slot before slot 4, and starts again a quarter slot after slot 5 and runs to the next
train.

The train repeat figure (train_repeat_pct) is the largest minus the smallest train amplitude over
the first three trains from rest, divided by their mean, where a train's amplitude is the mean
magnitude of its seven slot-centre samples. The run starts from rest, so the first train counts.

Every run starts its first trigger edge at 0 and stops at the measured latency from that edge to
the start of pulse 1 plus the trains that it needs, so a slow corner never cuts off the last slot
of the last train. The sizing gives a latency of 442 to 855 ps from a tap to its pulse over the
locked corners (doc/sizing.rst section 5), before stage 0, and a bench fails when a measured
crossing is missing.

3. Combiner bench
=================

The combiner bench (benches/combiner_char.sp) drives the extracted dt_taps_7 with one train of
ideal complementary gate pulses, at tau = 200 and 300 ps, for the monocycle and the fifth
derivative. The tap inputs are g(n) times I_TAP_MAX (41 uA). Both come from
benches/combiner_taps.inc, which make writes with benches/combiner_inputs.tcl from the weight
table of the tap code (sizing/taps/weights.tsv) and the I_TAP_MAX table of the budget code
(sizing/budget/tap_max.tsv), and a test fails when the committed include differs from a fresh
one. The outputs see the 100 ohm load and a bench load that injects equal currents into both
outputs to hold their common mode at VDD - 0.508 V, the reference of the combiner sizing, so it
adds nothing to the differential load. No capacitance is added to the outputs, which leaves the
edge spikes at their largest.

Each gate swings between VDD and 0.45 V, the levels of the combiner sizing at tt. Each edge is a
linear ramp at the steepest slope of the extracted edge gate at tt, centred one gate delay after
its input edge, with the slopes and delays that the edge bench prints. The slopes are 24.9, 16.8,
12.4 and 17.2 V/ns and the delays 46.9, 76.7, 61.0 and 55.5 ps for the C rise, C fall, CB fall and
CB rise. They are read from benches/combiner_ramps.inc, which `make ramps` writes from a run of
the edge bench. After each sign-off run, `make test` runs checks/ramps.py, which fails when an
edge figure of that run differs from the committed ramps by more than 5 %. The delays are read
from the run's report.json and the slopes, which carry no row, from the same run's edge log, whose
delays must agree with the report. The inputs of pulse n switch at n tau, so C rises before CB falls and CB rises before C
falls, as the extracted gates do, and the two crossings of a pulse lie near 1.09 and 1.16 V. The
CB fall of dt_edge_bar drops to about 1 V within 55 ps and then creeps towards the level that its
pass device holds, so its 10-90 % time (368 ps) does not describe the part of the edge that
steers a pair (design review S28). The ramps leave the creep out, and with it the shape failure
of the drawn gates given at the end of this section.

The post script benches/combiner_post.py reads the four waveforms and measures them with
checks/slots.py. Slot n runs between the two crossings of C(n) and CB(n), and the differential
output is sampled at its centre. g_meas(n) is (-1)^n times that sample over the largest sample
magnitude, and the shape error is the largest magnitude of g_meas(n) - g(n) over max(g(n), 0.25). A sign
error is a tap with g(n) of 0.01 or more whose g_meas(n) is not positive. The monocycle's Vpp and
spur_pct follow section 2, with the window running to the end of the record, which must go on for
at least two slot widths after slot 7. Neighbouring slots
may touch, and they overlap by the make-before-break of the gates (14.4 ps at tt, ss_low_hot and
ff_high_hot), but a slot that reaches the centre of another fails the run, because that centre
sample would hold two pairs. Every sample must lie between -0.5 V and VDD + 0.5 V, with VDD taken
from SIGNOFF_VDD. A sample outside that band marks a garbled file, and the post script then
prints no figure. The deck also prints
steer_eta, the change of the differential output when pair 4 alone is steered at DC, over
16 x 41 uA x 100 ohm. It is printed only when the steered op shows C4 and CB4 at their altered
levels, because an op that ngspice reaches only by its transient fallback holds the pulse sources
at their time-zero levels.

The figures of `signoff sim signoff/dubtile.toml combiner --corner tt` on the extracted cells are
given in the following table, with the project row of each and its limit.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - figure
     - 200 ps
     - 300 ps
     - limit
     - row
   * - monocycle shape error
     - 7.8 %
     - 0.6 %
     - 15 %
     - combiner_mono_error
   * - fifth-derivative shape error
     - 9.8 %
     - 3.1 %
     - 15 %
     - combiner_gauss5_error
   * - sign errors, both settings
     - 0
     - 0
     - 0
     - combiner_mono_signs, combiner_gauss5_signs
   * - monocycle Vpp
     - 132.5 mV
     - 130.1 mV
     - 100 mV at least
     - combiner_mono_vpp
   * - spur_pct
     - 6.4 %
     - 6.5 %
     - 10 %
     - combiner_spur

steer_eta is 0.991, so the hand figure 2 eta I 100 ohm is 130.1 mV, and the bench's Vpp lies 1.8 %
(200 ps) and 0.0 % (300 ps) above it. Every g_meas lies within 0.03 of the g(n) of the numpy pulse
model.

The spur and the 200 ps shape errors depend on the tail node of each pair, which carries about
50 fF of wiring (29 fF of it the OUT bus of dt_mirror_16) and the junctions of 64 mirror fingers.
While both gates of a pair pass through their crossing the common source dips, and the tail node
gives back its charge as an overshoot when the pulse ends. With every edge centred on its own
crossing, so that the gates cross at mid-swing (0.975 V), the 200 ps spur_pct was 12.7 % and the
shape errors 10.6 and 12.1 %. With ideal tails in place of the mirrors the schematic gives 6.4 %
at both widths. The spur margin therefore rests on the gates crossing above mid-swing, which the
synth bench must show with the real gates (``open:case:spur_crossing_level``). Without the
neutralisers of dt_pair the idle taps put 17.8 mV spikes on the monocycle (13.7 % of its Vpp).
With them the spikes are 8.5 mV (design review S29).

The shape and spur figures of this bench hold for ideal gate ramps only. Driven by the drawn
dt_edge and dt_edge_bar, with the same taps and load, dt_taps_7 fails the 15 % shape limit at
every locked corner. The fifth derivative fails it at both widths and at every crossing, and the
monocycle at 200 ps. The fifth derivative fails it under mismatch as well (40 seeds at tt,
300 ps). The monocycle's Vpp still meets its 100 mV limit. The load is not the cause, because the shape fails
with this bench's own load too. At the slot centre CB has not fallen to the 0.45 V of the ramps,
because the pass device of dt_edge_bar creeps. C is kicked above VDD when B rises, and CB returns
slowly through its 1/0.35 pull-up. Part of each pulse is therefore left at the next slot's centre,
and a single straight pair gives more than 16 x 41 uA x 100 ohm.

4. CI budget
============

CI must end within 60 minutes on a 2-core machine, so the plan's budget is 90 CPU-minutes for
sign-off (architecture section 9). The whole `signoff run signoff/dubtile.toml` with 70 cells
(eight leaves with dt_pair_ring, the guard-ring cells, 16 mirror arrays, 16 delay lines,
16 combiners, dt_taps_7 and the strips), eight benches and three faults took 8 min 7 s of wall
time and 13 min 1 s of CPU time on this 8-core machine (`make signoff` at the merge of the layout
tree split). Magic's DRC runs every cell in one process and took 455 s of that alone, most of it the 1325 um combiner strip and the 16-line
strip, so it sets the wall time whatever the core count. The count of architecture section 9 is
redone with these figures in the following table, in CPU-minutes. Rows whose benches do not
exist yet keep the plan's figure.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 32

   * - item
     - plan
     - recount
     - basis
   * - DRC, LVS and extraction, about 90 cells
     - 21
     - 16
     - about 12 CPU-minutes measured for the 70 cells of today, scaled to 90 cells
   * - leaf, tiler and block characterisation at tt
     - 3
     - 2
     - eight benches measured at 2 to 46 s each (line16 the longest)
   * - synth, supply, mc, line, loop and loop_fc, model and jitter
     - 26
     - 26
     - not written yet, the plan's figures
   * - faults
     - 3
     - 3
     - three faults measured at 41 s of wall time together, two faults not written yet
   * - total
     - 53
     - 47
     -

The whole .ci/run on a clean clone of c50e54c, pinned to 2 cores with an empty HOME, took
14 min 5 s: about 1.5 minutes of build, 4 min 12 s of own tests (1044 tests, most of the time the
1 ps check of the line bench, R24) and 8 min 30 s of sign-off, in which Magic's DRC took 472 s.
