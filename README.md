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
    make test       # own tests, then the whole sign-off, then the pending list

`make test` expects a Python 3.11 with numpy, scipy and pytest as `PYTHON`. The CI script
.ci/run makes one in build/venv and passes it in (`make test PYTHON=build/venv/bin/python`).

## Tools

The project needs the tools below on PATH, as the machine ships them.

| tool | use |
|---|---|
| signoff | sign-off: DRC (KLayout and Magic), LVS (netgen), extraction, benches, limits |
| magic | drawing the leaf cells from layout/*.tcl |
| ngspice | gm/ID sweeps, sizing runs and benches |
| tclsh | sizing code and ngspice control |
| Python 3.11 | numpy, scipy and pytest for measurement and tests only |

Sign-off is `signoff run signoff/dubtile.toml`. Its last line gives the verdict, and only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending, which CI prints after every run. signoff/dubtile.limits.toml is an exact copy of
the locked specification table and is never edited here.

## Layout of the repository

| folder | contents |
|---|---|
| sizing/ | gm/ID sweeps and tables, hand sizing code, sizing reports and VCTRL seeds |
| netlist/ | hand-written SPICE subcircuits |
| layout/ | Magic Tcl drawing scripts and procs |
| mag/ | leaf cells written by the layout scripts |
| benches/ | ngspice decks run by sign-off |
| doc/ | design review table |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, with cases/ and fixtures/ |

## Outside CI

`make gmid` reruns the gm/ID sweeps into sizing/gmid/, and `make sizing` reruns the MCML sizing
into sizing/mcml/. Both write committed tables that name their generator.
