# ============================================================================
# test_edge_leaf.py    dt_edge and dt_edge_bar netlists, layouts and bench
# ============================================================================

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, CASES, tcl, number, printed_once

EDGE_CASES = CASES / "edge"
SIZING_CELLS = ROOT / "sizing" / "restore" / "cells.spice"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile",
         f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"]

LEAVES = {"dt_edge": "A B C VDD VSS", "dt_edge_bar": "A AB B CB VDD VSS"}
STATES = ("00", "10", "11", "01")
FIGURES = ([f"c{state}_v" for state in STATES] + [f"cb{state}_v" for state in STATES]
           + ["c_rise_ps", "c_fall_ps", "cb_fall_ps", "cb_rise_ps"])
VDD = 1.5
LOAD = 30e-15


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



def bench_figures(text):
    """Every figure of the edge bench, each printed exactly once."""
    return printed_once(text, FIGURES)


def check_sense(figures, vdd):
    """C is high in state 10 only and CB is low in state 10 only."""
    for state in STATES:
        c_high = figures[f"c{state}_v"] > vdd / 2
        cb_high = figures[f"cb{state}_v"] > vdd / 2
        if c_high != (state == "10"):
            raise ValueError(f"C is {'high' if c_high else 'low'} in state {state}")
        if cb_high != (state != "10"):
            raise ValueError(f"CB is {'high' if cb_high else 'low'} in state {state}")


def within_factor(measured, hand, factor):
    if measured <= 0 or hand <= 0:
        raise ValueError(f"not positive: {measured}, {hand}")
    return max(measured / hand, hand / measured) <= factor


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


@pytest.mark.parametrize("measured, passes", [(199.0, True), (201.0, False), (50.5, True), (49.5, False)])
def test_factor_of_two_both_ways(measured, passes):
    assert within_factor(measured, 100.0, 2) is passes


def test_factor_rejects_negative():
    with pytest.raises(ValueError):
        within_factor(-80.0, 40.0, 2)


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
    return bench_figures((folder / "run.log").read_text()), (folder / "cells.spice").read_text()


def test_extracted_sense(bench_run):
    figures, _ = bench_run
    check_sense(figures, VDD)


def test_pull_down_delay_against_hand_figure(bench_run):
    """C fall through the pull-down, held to C V / (2 I) within a factor of 2.

    C is the 30 fF load, the extracted wiring on C and the drain junctions of
    the three devices; I is the pull-down's table current at Vgs = Vds = VDD.
    """
    figures, cells = bench_run
    pull = table("nfet_01v8_lvt", 1.5, 0.15, VDD, VDD)
    passing = table("pfet_01v8_lvt", 4, 0.35, VDD, VDD)
    load = LOAD + wiring_on(cells, "dt_edge", "C") + pull["cdb"] + 2 * passing["cdb"]
    hand_ps = load * VDD / (2 * pull["id"]) * 1e12
    assert within_factor(figures["c_fall_ps"], hand_ps, 2), (figures["c_fall_ps"], hand_ps)


def test_degraded_level_against_threshold(bench_run):
    """CB in state 10 sits near |Vtp| of the pass device, within a factor of 2."""
    figures, _ = bench_run
    threshold = abs(table("pfet_01v8_lvt", 3, 0.35, VDD, VDD)["vth"])
    assert within_factor(figures["cb10_v"], threshold, 2), (figures["cb10_v"], threshold)
