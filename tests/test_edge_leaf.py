# ============================================================================
# test_edge_leaf.py    dt_edge and dt_edge_bar netlists, layouts and bench
# ============================================================================

import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT, CASES, tcl, number, printed_once, in_window, schematic_run

EDGE_CASES = CASES / "edge"
SIZING_CELLS = ROOT / "sizing" / "restore" / "cells.spice"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile",
         f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"]

LEAVES = {"dt_edge": "A B C VDD VSS", "dt_edge_bar": "A AB B CB VDD VSS"}
STATES = ("00", "10", "11", "01")
EDGES = ["c_rise", "c_fall", "cb_fall", "cb_rise"]
OTHER_EDGE = {"c_rise": "c_fall", "c_fall": "c_rise", "cb_fall": "cb_rise", "cb_rise": "cb_fall"}
FIGURES = ([f"c{state}_v" for state in STATES] + [f"cb{state}_v" for state in STATES]
           + [f"{edge}_ps" for edge in EDGES])
RATES = [f"{edge}_rate_v_per_ns" for edge in EDGES]
VDD = 1.5
LOAD = 30e-15

# Settled levels are read 50 ps before each state ends, 00 after the whole
# sequence as the bench reads them
LEVEL_TIMES = {"start": 0.95e-9, "10": 1.95e-9, "11": 2.95e-9, "01": 3.95e-9, "00": 4.95e-9}

# edge: output, input, input rises, output rises, levels before and after
EDGE_RUNS = {
    "c_rise":  ("v(c)",  "v(a)",  True,  True,  "start", "10"),
    "c_fall":  ("v(c)",  "v(b)",  True,  False, "10",    "11"),
    "cb_fall": ("v(cb)", "v(ab)", False, False, "start", "10"),
    "cb_rise": ("v(cb)", "v(b)",  True,  True,  "10",    "11"),
}
EDGE_STARTS = {"c_rise": 0.9e-9, "c_fall": 1.9e-9, "cb_fall": 0.9e-9, "cb_rise": 1.9e-9}
WAVE = ["time", "v(a)", "v(ab)", "v(b)", "v(c)", "v(cb)"]

# ----------------------------------------------------------------------------
# Windows, extracted figure over its reference
# ----------------------------------------------------------------------------

# Extraction adds 15 to 19 % to each 30 fF load in junctions and wiring
# (table junctions), which can only slow an edge, and the kit's ngspice
# models that the schematic run uses are up to 10 % faster than the set
# that sign-off uses.
DELAY_WINDOW = (0.95, 1.3)
RATE_WINDOW = (0.75, 1.05)

# The held CB level only rises as the larger load slows its creep
LEVEL_WINDOW = (0.95, 1.15)

# At the steepest C fall the pull-down is fully on and saturated and the
# pass device is off, so I / C is off only by the bias spread of the
# junction capacitance.
HAND_RATE_WINDOW = (0.8, 1.2)


# ----------------------------------------------------------------------------
# Readers and checks
# ----------------------------------------------------------------------------

def devices(text, cell):
    """Devices of one subcircuit as sorted (model, drain, gate, source, body, w, l)."""
    match = re.search(rf"^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no subcircuit {cell}")
    found = []
    for line in match.group(1).splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        if len(fields) < 6:
            raise ValueError(f"short device line: {line!r}")
        params = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        if "w" not in params or "l" not in params:
            raise ValueError(f"device without w or l: {line!r}")
        found.append((fields[5], *fields[1:5], float(params["w"]), float(params["l"])))
    if not found:
        raise ValueError(f"no devices in {cell}")
    return sorted(found)



def bench_figures(text, names=FIGURES):
    """Figures of the edge bench, each printed exactly once."""
    return printed_once(text, names)


def check_sense(figures, vdd):
    """C is high in state 10 only and CB is low in state 10 only."""
    for state in STATES:
        c_high = figures[f"c{state}_v"] > vdd / 2
        cb_high = figures[f"cb{state}_v"] > vdd / 2
        if c_high != (state == "10"):
            raise ValueError(f"C is {'high' if c_high else 'low'} in state {state}")
        if cb_high != (state != "10"):
            raise ValueError(f"CB is {'high' if cb_high else 'low'} in state {state}")


def read_wave(path):
    """Columns of a wrdata file with one time scale and named vectors."""
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != WAVE:
        raise ValueError(f"{path.name}: header is not {' '.join(WAVE)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path.name}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(WAVE):
        raise ValueError(f"{path.name}: rows of unequal length or too few rows")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path.name}: a value is not finite")
    return {name: data[:, column] for column, name in enumerate(WAVE)}


def crossing(time, values, level, start, rising):
    """First time after start at which values pass level in one sense,
    interpolated between samples."""
    inside = time >= start
    time, values = time[inside], values[inside]
    if rising:
        passes = (values[:-1] < level) & (values[1:] >= level)
    else:
        passes = (values[:-1] > level) & (values[1:] <= level)
    found = np.flatnonzero(passes)
    if not found.size:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V after {start:.3g} s")
    k = found[0]
    return time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k])


def steepest(time, values, start, stop, rising):
    """Largest slope of one sense between start and stop, in V/ns."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples from {start:.3g} to {stop:.3g} s")
    slope = np.diff(values[inside]) / np.diff(time[inside]) * 1e-9
    return float(slope.max() if rising else -slope.min())


def wave_figures(wave, vdd):
    """Levels, delays and steepest slopes of a waveform, by the bench's
    definitions: delays from the input crossing VDD/2 to the middle of the
    output's own swing, slopes within the nanosecond after the edge."""
    time = wave["time"]
    levels = {(output, state): float(np.interp(moment, time, wave[output]))
              for output in ("v(c)", "v(cb)") for state, moment in LEVEL_TIMES.items()}
    figures = {}
    for state in STATES:
        figures[f"c{state}_v"] = levels["v(c)", state]
        figures[f"cb{state}_v"] = levels["v(cb)", state]
    for edge, (output, source, source_rises, rises, before, after) in EDGE_RUNS.items():
        start = EDGE_STARTS[edge]
        middle = (levels[output, before] + levels[output, after]) / 2
        delay = (crossing(time, wave[output], middle, start, rises)
                 - crossing(time, wave[source], vdd / 2, start, source_rises))
        figures[f"{edge}_ps"] = delay * 1e12
        figures[f"{edge}_rate_v_per_ns"] = steepest(time, wave[output], start, start + 1e-9, rises)
    return figures


def wiring_on(text, cell, net):
    """Sum of the extracted wiring capacitors of a cell that touch net, in F."""
    match = re.search(rf"^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no subcircuit {cell}")
    total = 0.0
    for name, first, second, value in re.findall(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)",
                                                 match.group(1), re.M):
        if net in (first, second):
            total += number(value, name)
    return total


def table(device, w, l, vgs, vds):
    result = tcl(f"source {{{ROOT / 'sizing' / 'gmid.tcl'}}}\n"
                 f"puts [gmid::at {device} tt {w} {l} {vgs} {vds}]\n")
    assert result.returncode == 0, result.stderr
    fields = result.stdout.split()
    return {key: float(value) for key, value in zip(fields[0::2], fields[1::2])}


def hand_fall_rate(cells):
    """I / C of the C fall in V/ns. C is the 30 fF load, the extracted
    wiring on C and the drain junctions of the three devices. I is the
    pull-down's table current at Vgs = Vds = VDD."""
    pull = table("nfet_01v8_lvt", 1.5, 0.15, VDD, VDD)
    passing = table("pfet_01v8_lvt", 4, 0.35, VDD, VDD)
    load = LOAD + wiring_on(cells, "dt_edge", "C") + pull["cdb"] + 2 * passing["cdb"]
    return pull["id"] / load * 1e-9


# ----------------------------------------------------------------------------
# Reader and check tests
# ----------------------------------------------------------------------------

def test_good_log_read():
    figures = bench_figures((EDGE_CASES / "run_good.log").read_text())
    assert figures["c10_v"] == 1.5
    assert figures["cb10_v"] == pytest.approx(0.486195)
    assert figures["c_fall_ps"] == pytest.approx(76.7249)


@pytest.mark.parametrize("case", ["run_missing.log", "run_garbled.log", "run_nan.log",
                                  "run_twice.log", "run_empty.log"])
def test_bad_logs_fail(case):
    with pytest.raises(ValueError):
        bench_figures((EDGE_CASES / case).read_text())


def test_missing_log_fails():
    with pytest.raises(FileNotFoundError):
        bench_figures((EDGE_CASES / "run_absent.log").read_text())


def test_sense_of_good_log():
    check_sense(bench_figures((EDGE_CASES / "run_good.log").read_text()), VDD)


def test_swapped_outputs_fail_sense():
    figures = bench_figures((EDGE_CASES / "run_good.log").read_text())
    for state in STATES:
        figures[f"c{state}_v"], figures[f"cb{state}_v"] = figures[f"cb{state}_v"], figures[f"c{state}_v"]
    with pytest.raises(ValueError):
        check_sense(figures, VDD)


@pytest.mark.parametrize("level, passes", [(0.76, True), (0.74, False)])
def test_sense_threshold_on_c10(level, passes):
    figures = bench_figures((EDGE_CASES / "run_good.log").read_text())
    figures["c10_v"] = level
    if passes:
        check_sense(figures, VDD)
    else:
        with pytest.raises(ValueError):
            check_sense(figures, VDD)


@pytest.mark.parametrize("level, passes", [(0.74, True), (0.76, False)])
def test_sense_threshold_on_cb10(level, passes):
    figures = bench_figures((EDGE_CASES / "run_good.log").read_text())
    figures["cb10_v"] = level
    if passes:
        check_sense(figures, VDD)
    else:
        with pytest.raises(ValueError):
            check_sense(figures, VDD)


def test_cb_high_in_other_state_fails_sense():
    figures = bench_figures((EDGE_CASES / "run_good.log").read_text())
    figures["cb11_v"] = 0.2
    with pytest.raises(ValueError):
        check_sense(figures, VDD)


def test_rates_read_from_full_log():
    rates = bench_figures((EDGE_CASES / "run_rates_good.log").read_text(), RATES)
    assert rates == {"c_rise_rate_v_per_ns": 24.9245, "c_fall_rate_v_per_ns": 16.7838,
                     "cb_fall_rate_v_per_ns": 12.4284, "cb_rise_rate_v_per_ns": 17.229}


@pytest.mark.parametrize("case", ["run_rates_missing.log", "run_rates_garbled.log", "run_good.log"])
def test_bad_rate_logs_fail(case):
    with pytest.raises(ValueError):
        bench_figures((EDGE_CASES / case).read_text(), RATES)


@pytest.mark.parametrize("window", [DELAY_WINDOW, RATE_WINDOW, LEVEL_WINDOW, HAND_RATE_WINDOW])
@pytest.mark.parametrize("side", [0, 1])
def test_window_limits(window, side):
    limit = window[side]
    inward = 1e-3 if side == 0 else -1e-3
    assert in_window(100.0 * (limit + inward), 100.0, *window)
    assert not in_window(100.0 * (limit - inward), 100.0, *window)


def test_window_rejects_other_sign_and_zero_reference():
    assert not in_window(-60.0, 60.0, *DELAY_WINDOW)
    with pytest.raises(ValueError):
        in_window(60.0, 0.0, *DELAY_WINDOW)
    with pytest.raises(ValueError):
        in_window(float("nan"), 60.0, *DELAY_WINDOW)


def test_ideal_wave_figures_by_hand():
    """Straight ramps of known timing. C rises 50 ps after A at 15 V/ns and
    falls 100 ps after B at 7.5 V/ns. CB falls to 0.5 V 100 ps after AB at
    5 V/ns and rises 40 ps after B at 25 V/ns."""
    figures = wave_figures(read_wave(EDGE_CASES / "wave_ideal.txt"), VDD)
    check_sense(figures, VDD)
    expected = {"c_rise_ps": 50, "c_fall_ps": 100, "cb_fall_ps": 100, "cb_rise_ps": 40,
                "c_rise_rate_v_per_ns": 15, "c_fall_rate_v_per_ns": 7.5,
                "cb_fall_rate_v_per_ns": 5, "cb_rise_rate_v_per_ns": 25,
                "c10_v": 1.5, "cb10_v": 0.5, "c11_v": 0, "cb11_v": 1.5}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name


@pytest.mark.parametrize("case", ["wave_short.txt", "wave_garbled.txt", "wave_empty.txt"])
def test_bad_waves_fail(case):
    with pytest.raises(ValueError):
        read_wave(EDGE_CASES / case)


@pytest.mark.parametrize("slopes", [(1.0, 2.0), (2.0, 1.0)])
def test_steepest_takes_the_larger_slope_in_either_order(slopes):
    time = np.array([0.0, 1.0, 2.0]) * 1e-9
    rise = np.array([0.0, slopes[0], slopes[0] + slopes[1]])
    assert steepest(time, rise, 0, 2e-9, rising=True) == pytest.approx(2.0)
    assert steepest(time, -rise, 0, 2e-9, rising=False) == pytest.approx(2.0)


def test_steepest_of_one_sense_only():
    time = np.array([0.0, 1.0, 2.0]) * 1e-9
    values = np.array([0.0, 3.0, 2.0])
    assert steepest(time, values, 0, 2e-9, rising=False) == pytest.approx(1.0)


def test_crossing_interpolates_and_keeps_its_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossing(time, values, 0.25, 0, rising=True) == pytest.approx(0.25e-9)
    assert crossing(time, values, 0.25, 0, rising=False) == pytest.approx(2.75e-9)
    with pytest.raises(ValueError):
        crossing(time, values, 0.25, 1.5e-9, rising=True)
    with pytest.raises(ValueError):
        crossing(time, values, 1.5, 0, rising=True)


def test_wiring_sum_by_hand():
    text = (".subckt dt_edge A B C VDD VSS\nCw0 A C 1e-15\nCw1 B VSS 5e-15\n"
            "Cw2 C VSS 2.5e-15\n.ends dt_edge\n")
    assert wiring_on(text, "dt_edge", "C") == pytest.approx(3.5e-15)


# ----------------------------------------------------------------------------
# Netlists against the sizing code
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(LEAVES))
def test_netlist_devices_equal_sizing(cell):
    drawn = devices((ROOT / "netlist" / f"{cell}.spice").read_text(), cell)
    sized = devices(SIZING_CELLS.read_text(), cell)
    assert drawn == sized


@pytest.mark.parametrize("cell", sorted(LEAVES))
def test_netlist_ports_follow_sizing(cell):
    text = (ROOT / "netlist" / f"{cell}.spice").read_text()
    assert re.search(rf"^\.subckt {cell} {LEAVES[cell]}\s*$", text, re.M)


@pytest.mark.parametrize("case, cell", [("dt_edge_wide.spice", "dt_edge"),
                                        ("dt_edge_body.spice", "dt_edge"),
                                        ("dt_edge_bar_short.spice", "dt_edge_bar")])
def test_altered_netlist_differs_from_sizing(case, cell):
    altered = devices((EDGE_CASES / case).read_text(), cell)
    assert altered != devices(SIZING_CELLS.read_text(), cell)


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        devices((ROOT / "netlist" / "dt_edge.spice").read_text(), "dt_edge_bar")


# ----------------------------------------------------------------------------
# Layout scripts
# ----------------------------------------------------------------------------

def build(folder):
    """Builds both leaves and both strips in a copy of the layout folder."""
    folder.mkdir(parents=True)
    shutil.copytree(ROOT / "layout", folder / "layout")
    (folder / "mag").mkdir()
    (folder / "netlist").mkdir()
    for script in ["dt_edge", "dt_edge_bar", "dt_edge_strip", "dt_edge_bar_strip"]:
        result = subprocess.run([*MAGIC, f"../layout/leaves/{script}.tcl"], cwd=folder / "mag",
                                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_layouts_rebuild_to_same_bytes(tmp_path):
    first = build(tmp_path / "first")
    second = build(tmp_path / "second")
    for cell in LEAVES:
        built = (first / "mag" / f"{cell}.mag").read_bytes()
        assert built == (second / "mag" / f"{cell}.mag").read_bytes()
        assert built == (ROOT / "mag" / f"{cell}.mag").read_bytes(), f"mag/{cell}.mag is stale"
        strip = f"{cell}_strip"
        assert (first / "build" / "strips" / f"{strip}.mag").read_bytes() == \
            (second / "build" / "strips" / f"{strip}.mag").read_bytes()
        netlists = [(folder / "build" / "strips" / f"{strip}.spice").read_text().replace(str(folder), "ROOT")
                    for folder in (first, second)]
        assert netlists[0] == netlists[1]


# ----------------------------------------------------------------------------
# Extracted bench
# ----------------------------------------------------------------------------

CONFIG = """kind = "analog"
kit  = "sky130"
name = "edgeleaftest"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.5
temp    = 27

[[corner]]
name    = "ss_low_hot"
process = "ss"
vdd     = 1.3
temp    = 125
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_high_cold"
process = "ff"
vdd     = 1.8
temp    = -40
res     = "low"
cap     = "low"

[library]
cells     = ["dt_edge", "dt_edge_bar"]
layout    = "mag/{cell}.mag"
schematic = "netlist/{cell}.spice"

[[cell]]
name  = "dt_edge"
ports = "A B C VDD VSS"

[[cell]]
name  = "dt_edge_bar"
ports = "A AB B CB VDD VSS"

[[bench]]
name = "edge"
deck = "benches/edge_char.sp"
"""


@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    """One signoff sim of the extracted leaves at tt, from its own configuration."""
    config = tmp_path_factory.mktemp("edge") / "edgeleaftest.toml"
    config.write_text(CONFIG)
    result = subprocess.run(["signoff", "sim", str(config), "edge", "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    folder = ROOT / "build" / "signoff" / "edgeleaftest.sim.edge" / "spec" / "edge" / "tt"
    figures = bench_figures((folder / "run.log").read_text(), FIGURES + RATES)
    return figures, (folder / "cells.spice").read_text()


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """The netlist/ schematics on the kit's ngspice models, run here and
    measured in numpy. Against the bench it has no junction areas and no
    wiring, other model files, its own deck and its own measurement."""
    folder = tmp_path_factory.mktemp("edge_schematic")
    schematic_run(EDGE_CASES / "schematic_states.sp", folder, ["dt_edge", "dt_edge_bar"])
    return wave_figures(read_wave(folder / "wave.txt"), VDD)


def test_extracted_sense(bench_run):
    figures, _ = bench_run
    check_sense(figures, VDD)


def test_schematic_sense(schematic):
    check_sense(schematic, VDD)


# ----------------------------------------------------------------------------
# Extracted bench against the schematic run and the hand figure
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("edge", EDGES)
def test_delay_against_schematic(bench_run, schematic, edge):
    figures, _ = bench_run
    name = f"{edge}_ps"
    assert in_window(figures[name], schematic[name], *DELAY_WINDOW), (figures[name], schematic[name])


@pytest.mark.parametrize("edge", EDGES)
def test_rate_against_schematic(bench_run, schematic, edge):
    figures, _ = bench_run
    name = f"{edge}_rate_v_per_ns"
    assert in_window(figures[name], schematic[name], *RATE_WINDOW), (figures[name], schematic[name])


def test_held_level_against_schematic(bench_run, schematic):
    """CB in state 10, held by the pass device near its body-biased |Vtp|."""
    figures, _ = bench_run
    assert in_window(figures["cb10_v"], schematic["cb10_v"], *LEVEL_WINDOW), \
        (figures["cb10_v"], schematic["cb10_v"])


def test_fall_rate_against_hand_figure(bench_run):
    figures, cells = bench_run
    hand = hand_fall_rate(cells)
    assert in_window(figures["c_fall_rate_v_per_ns"], hand, *HAND_RATE_WINDOW), \
        (figures["c_fall_rate_v_per_ns"], hand)


# ----------------------------------------------------------------------------
# Halved, doubled and swapped figures against the same windows
# ----------------------------------------------------------------------------

def off_figure(figures, name, other, case):
    value = figures[name]
    return {"halved": value / 2, "doubled": 2 * value, "swapped": figures[other]}[case]


CB_SWAP = pytest.mark.xfail(strict=True, reason=(
    "cb_fall and cb_rise of the extracted bench lie 10 % apart (61.0 and 55.5 ps), inside the "
    "0.95 to 1.3 window that extraction and the model sets need against the schematic run "
    "(57.6 and 52.4 ps)"))


def off_cases():
    cases = []
    for edge in EDGES:
        for suffix, window in (("_ps", DELAY_WINDOW), ("_rate_v_per_ns", RATE_WINDOW)):
            for case in ("halved", "doubled", "swapped"):
                marks = [CB_SWAP] if suffix == "_ps" and edge.startswith("cb") and case == "swapped" else []
                cases.append(pytest.param(edge + suffix, OTHER_EDGE[edge] + suffix, window, case,
                                          marks=marks, id=f"{edge}{suffix}-{case}"))
    for case in ("halved", "doubled", "swapped"):
        cases.append(pytest.param("cb10_v", "c10_v", LEVEL_WINDOW, case, id=f"cb10_v-{case}"))
    return cases


@pytest.mark.parametrize("name, other, window, case", off_cases())
def test_off_figure_fails_against_schematic(bench_run, schematic, name, other, window, case):
    figures, _ = bench_run
    value = off_figure(figures, name, other, case)
    assert not in_window(value, schematic[name], *window), (case, value, schematic[name])


@pytest.mark.parametrize("case", ["halved", "doubled", "swapped"])
def test_off_figure_fails_against_hand_figure(bench_run, case):
    figures, cells = bench_run
    value = off_figure(figures, "c_fall_rate_v_per_ns", "c_rise_rate_v_per_ns", case)
    assert not in_window(value, hand_fall_rate(cells), *HAND_RATE_WINDOW), (case, value)
