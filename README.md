# dubtile

dubtile is a Magic Tcl library of SKY130 analog layout primitives, and the blocks of a 7-tap
inductorless impulse-radio pulse synthesizer built from them. A trigger edge runs down a delay
line of MOS current-mode logic (MCML) stages whose tail current is set by the delay-control
voltage VCTRL. Pairs of restored taps are combined by two-transistor edge gates into elementary
pulses of width tau, and seven NMOS differential pairs with alternately crossed drains steer
their mirrored magnitude currents I1..I7 into a 100 ohm differential load, so the output is
p(t) = sum of (-1)^n g(n) e(t - n tau). A replica of one delay-cell half, held by a two-stage
Miller op-amp, sets the PMOS load gates so that the delay-cell swing stays at 300 mV. Leaf cells
are drawn by hand with Magic Tcl commands, tiled by Tcl procs and checked by the machine's
sign-off command.

## Set-up

On a fresh machine of the project's kind, two commands do all the set-up:

    make            # build every layout, netlist and view from source
    make test       # own tests, the whole sign-off, the ramp check, then the pending list

`make test` expects a Python 3.11 with numpy, scipy and pytest as `PYTHON`. The CI script
.ci/run makes one in build/venv and passes it in (`make test PYTHON=build/venv/bin/python`).

## Tools

The project needs the tools below on PATH, as the machine ships them.

| tool | use |
|---|---|
| signoff | sign-off: DRC (KLayout and Magic), LVS (netgen), extraction, benches, limits |
| magic | drawing the cells from layout/leaves, layout/tilers and layout/blocks |
| ngspice | gm/ID sweeps, sizing runs and benches |
| tclsh | sizing code and ngspice control |
| Python 3.11 | numpy, scipy and pytest for measurement and tests only |
| $PYTHON_EXE | the machine's Python with the klayout module, for the ring-closure check |

Sign-off is `signoff run signoff/dubtile.toml`. Its last line gives the verdict, and only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending, which CI prints after every run. signoff/dubtile.limits.toml is an exact copy of
the locked specification table and is never edited here. After sign-off, `make test` runs
checks/ramps.py, which holds the gate ramps of the combiner bench (benches/combiner_ramps.inc) to
the edge figures of that run within 5 %. `make ramps` rewrites the ramps from a run of the edge
bench.

## Layout of the repository

| folder | contents |
|---|---|
| sizing/ | gm/ID sweeps and tables, hand sizing code, sizing reports and VCTRL seeds |
| checks/ | numpy pulse model (tap weights, pulse sum, spectrum), the slot measurement of the combiner bench, the ramp check and the KLayout ring-closure check |
| netlist/ | hand-written SPICE subcircuits |
| layout/ | lib.tcl, the shared drawing procs with the rule values |
| layout/leaves/ | leaf scripts, each with its abutment strip script beside it |
| layout/tilers/ | ring, mirror, line and combiner tilers, their size runners and strips |
| layout/blocks/ | block scripts that assemble tiled cells (dt_taps_7) |
| mag/ | leaf cells written by the layout scripts |
| build/strips/, build/rings/, build/mirrors/, build/lines/, build/combiners/, build/blocks/ | strips, guard rings, mirror arrays, delay lines, combiners and blocks written by make (not committed) |
| tests/faults/ | patches that sign-off plants in a copy as deliberate test bugs |
| benches/ | ngspice decks run by sign-off, the combiner post script, and the generated combiner inputs with their generator |
| doc/ | design review table, sizing report and bench document |
| signoff/ | sign-off configuration, its generated cell stanzas (cells.toml, from cells.tcl), the locked limits and the pending list |
| tests/ | pytest tests, with cases/ and fixtures/ |

## Status

Seven leaves are sized, drawn and signed off in DRC, LVS and extraction: the MCML delay stage
dt_mcml, the combiner pair dt_pair, the tail mirror unit dt_mirror_unit, the restorer dt_restore,
the two edge gates dt_edge and dt_edge_bar, and the MIM unit dt_cap. Each but dt_mcml has an
abutment strip built by `make` into build/strips/, and all but dt_cap a characterisation bench on
the extracted cell whose figures are project rows of signoff/dubtile.toml, at the typical corner.
The guard-ring segment dt_guard, its strips and the rings of the ring tiler (layout/tilers/ring_tiler.tcl) pass
DRC and extraction, while sign-off's LVS refuses a cell with no device, which stays on
signoff/pending as a tool item. dt_pair_ring holds the pair inside its ring, and `make ringcheck`
proves that ring closed on tap, local interconnect and metal 1 with the KLayout check
checks/ring_check.py. Sign-off plants a gap in that ring as a fault, and the check catches it.

Three tilers are built and signed off at every size from 1 to 16: the mirror-array tiler
(layout/tilers/mirror_tiler.tcl, dt_mirror_N with a reference unit, end dummies and a closed guard ring
that `make ringcheck` proves), the delay-line tiler (layout/tilers/line_tiler.tcl, dt_line_N with N
stages and a dummy stage) and the combiner tiler (layout/tilers/combiner_tiler.tcl, dt_combiner_N of N
ringed pairs with their drains crossed on even pairs and each tail on its own pin), each with a
strip of all sizes. The sizes and the cell lists are stated once, in the Makefile. Make passes
the sizes to the tiler and strip scripts in DT_SIZES (`make sizes` prints them) and writes the
cell stanzas of the sign-off configuration from the same lists (`make cells`, signoff/cells.toml).
The three strips are drawn by one proc (dt::tiler_strip in layout/lib.tcl) and name each pin after
its row, size and port (A5_OUT on the lower row, B5_OUT on the flipped copy). The mirror
and line tilers have a bench on their largest size. The block
dt_taps_7 (layout/blocks/dt_taps_7.tcl, netlist/dt_taps_7.spice) holds dt_combiner_7 and one dt_mirror_16
tail for each pair, each its own instance, and passes DRC, LVS and extraction. The combiner bench
drives it with ideal gate ramps at the edge timing of the extracted gates and holds its tap
weights, their signs, the monocycle's amplitude and its spur to project rows, and two faults
(pair 3's tail at half width and pair 4 left uncrossed) must fail its fifth-derivative row. Those
figures hold for ideal gate ramps only. Driven by the drawn dt_edge and dt_edge_bar, dt_taps_7
fails the 15 % shape limit at every locked corner (bench document, section 3).
doc/benches.rst holds the bench list, the measurement rules of the synth bench, the combiner bench and the CI budget. Everything else of the specification is on signoff/pending, each binding row with its
reason and each missing cell, bench, view, study and fault as a project row. The design review
table, with the findings of the sizing runs, is doc/design_review.rst.

The stage sizes and their reasons come from `tclsh sizing/mcml.tcl --jobs 3`, run at all seven
locked corners and both widths (sizing/mcml/summary.txt). The typical operating points that the
characterisation bench (benches/mcml_char.sp) uses are schematic points, given in the following
table.

| stage delay | VCTRL | VBP | I_T | k | C, schematic | C, with junctions and 5 fF wiring |
|---|---|---|---|---|---|---|
| 100 ps | 0.7108 V | 0.4840 V | 126.3 uA | 0.804 | 52.4 fF | 73.8 fF |
| 150 ps | 0.6330 V | 0.7976 V | 60.5 uA | 0.797 | 38.0 fF | 56.9 fF |

The extracted line is slower at the same points. At tt the line16 bench on the extracted
dt_line_16 (delay-line tiler report, section 5) gives 124.93 ps a stage at the 100 ps point and
196.79 ps at the 150 ps point, so a stage set to the tabled VCTRL and VBP runs 25 % and 31 %
slower than the table's delay. The extracted VCTRL seeds are not trimmed yet (`open:study:trims`).

The signal path after the delay line is sized by code as well. sizing/taps.tcl fits the tap
weights g(n) of the monocycle and the 5th-derivative Gaussian to the pulse equation, and the numpy
pulse model in checks/ computes them on its own. sizing/combiner.tcl sizes the combiner pairs, the
16-unit tail mirrors and the current-source output loads with their common-mode loop, and
sizing/restore.tcl the restorer and the two edge gates over the full 5 x 2 x 2 matrix.
sizing/opamp.tcl sizes the replica-loop op-amp and its folded-cascode variant and runs the loop
with a loop-gain probe at every locked corner, and sizing/reference.tcl runs the swing-reference
candidates over the matrix, the locked corners and the crossings. sizing/budget.tcl writes the
supply, tap-current, headroom, amplitude and timing budgets into doc/sizing.rst.

The kit's sf model section gives a fast lvt nfet and a slow lvt pfet, the reverse of its name.
The locked corners are used as written.

Every package that the specification names is served here (numpy, scipy and pytest from PyPI
into the CI venv, and the machine's OpenVAF), so none is replaced.

## Outside CI

`make gmid` reruns the gm/ID sweeps into sizing/gmid/, and `make sizing` reruns the MCML sizing
into sizing/mcml/. `make taps`, `make combiner`, `make restore`, `make opamp` and `make reference`
rerun the tap weights and the sizing of the combiner, the restorer, the op-amp and the swing
reference into their folders of sizing/, and `make budget` writes the generated parts of
doc/sizing.rst from those reports. Each writes committed files that name their
generator.
