===============
dubtile benches
===============

1. Design
=========

Every bench is a plain ngspice deck with a control block, run by sign-off on the extracted cells at
the corners that its rows name. The leaf benches (the ``*_char.sp`` decks of benches/) carry the project rows of
signoff/dubtile.toml at the typical corner, each row with its reason. The benches of the
specification that need the blocks (synth, supply, loop, loop_fc, mc, line, model, jitter and
combiner) are not written yet, and each stands on signoff/pending.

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
     - C and CB levels in four states, four delays
     - 5.5 s

2. Synth bench rules
====================

The synth bench drives the extracted dt_synth7 at every locked corner. Its measurements follow the
rules below, which come from the design review (R19, R22, R23 and R25), and each has a test of the
measurement code on a waveform built to fail it.

The train gap (train_gap_ps) is a signed margin. It runs from the end of train k, which is the
crossing that ends pulse 7 plus the time that the differential output then takes to settle within
10 % of its peak-to-peak value around rest, to the crossing that starts pulse 1 of train k+1.
Trains that overlap give a negative figure. Where the output leaves the band again inside the
window, the figure is minus the time spent outside it, so a false train launched by the falling
trigger edge fails the row.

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

3. CI budget
============

CI must end within 60 minutes on a 2-core machine, so the plan's budget is 90 CPU-minutes for
sign-off (architecture section 9). The whole `signoff run signoff/dubtile.toml` with 52 cells
(seven leaves, the guard-ring cells, 16 mirror arrays, 16 delay lines and the strips), seven
benches and one fault took 4 min 31 s of wall time and 9 min 11 s of CPU time on this 8-core
machine. The physical checks of one tiled cell cost 4.1 CPU-seconds for dt_mirror_16 and
22.9 CPU-seconds for dt_line_16, measured alone. The count of architecture section 9 is redone
with these figures in the following table, in CPU-minutes. Rows whose benches do not exist yet
keep the plan's figure.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 32

   * - item
     - plan
     - recount
     - basis
   * - DRC, LVS and extraction, about 90 cells
     - 21
     - 12
     - about 7 CPU-minutes measured for the 52 cells of today, most of it the 16-line strip,
       scaled to 90 cells
   * - leaf, tiler and block characterisation at tt
     - 3
     - 2
     - seven benches measured at 3 to 46 s each (line16 the longest)
   * - synth, supply, mc, line, loop and loop_fc, model and jitter
     - 26
     - 26
     - not written yet, the plan's figures
   * - faults
     - 3
     - 3
     - the guard-ring gap measured at 39 s of wall time, four faults not written yet
   * - total
     - 53
     - 43
     -

The own tests add about 3 minutes on 2 cores, most of it the 1 ps check of the line bench (R24),
and the build about 1 minute.
