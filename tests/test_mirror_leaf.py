# ============================================================================
# test_mirror_leaf.py    dt_mirror_unit netlist, layout and copy bench
# ============================================================================

import os
import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT, CASES, number, tcl, in_window

NETLIST = ROOT / "netlist" / "dt_mirror_unit.spice"
SIZING = ROOT / "sizing" / "combiner" / "cells.spice"
REPORT = ROOT / "sizing" / "leaves" / "mirror.txt"
LAYOUT = ROOT / "layout" / "leaves" / "dt_mirror_unit.tcl"
COMMITTED = ROOT / "mag" / "dt_mirror_unit.mag"
SCRATCH = ROOT / "build" / "scratch" / "mirror" / "mirror.toml"
PROJECT = ROOT / "signoff" / "dubtile.toml"
CASE = CASES / "mirror"
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile",
         os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic",
                      "sky130A.magicrc")]

# gds/id rises 13 % from the reference drain (0.744 V) to the output drain
# (0.606 V) in the tt table, and the hand figure takes it at the reference
COPY_WINDOW = (0.8, 1.2)


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def devices(text, cell="dt_mirror_unit"):
    """Sorted (nodes, model, w, l) of every device in one subcircuit."""
    found = re.search(rf"^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise ValueError(f"no subcircuit {cell}")
    rows = []
    for line in found.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        if "w" not in values or "l" not in values:
            raise ValueError(f"device without w and l: {line}")
        rows.append((tuple(plain[:-1]), plain[-1], number(values["w"], "w"), number(values["l"], "l")))
    if not rows:
        raise ValueError(f"{cell} holds no device")
    return sorted(rows)


def copy_error(text):
    """copy_error_pct of one bench run, printed exactly once."""
    found = re.findall(r"^\s*copy_error_pct\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"copy_error_pct printed {len(found)} times")
    return number(found[0], "copy_error_pct")


def report_figure(text, label):
    found = re.findall(rf"^\s*{label}\s+(\S+)\s+\S+\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{label} given {len(found)} times")
    return number(found[0], label)


def hand_copy_error(lam, drain, vgs):
    """Channel-length modulation alone, in percent."""
    return 100.0 * lam * (drain - vgs)


def bench_config():
    """The project configuration once it holds the mirror bench, else the scratch one."""
    with open(PROJECT, "rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    if any(bench.get("name") == "mirror" for bench in benches):
        return PROJECT
    return SCRATCH


# ----------------------------------------------------------------------------
# Netlist against sizing
# ----------------------------------------------------------------------------

def test_netlist_matches_sizing():
    drawn = devices(NETLIST.read_text())
    sized = devices(SIZING.read_text())
    assert drawn == sized
    assert len(drawn) == 4


@pytest.mark.parametrize("case", ["netlist_wide.spice", "netlist_three.spice", "netlist_swapped.spice"])
def test_changed_netlist_differs(case):
    assert devices((CASE / case).read_text()) != devices(SIZING.read_text())


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        devices((CASE / "netlist_none.spice").read_text())


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def build_leaf(folder):
    folder.mkdir(parents=True)
    shutil.copytree(ROOT / "layout", folder / "layout")
    (folder / "mag").mkdir()
    result = subprocess.run([*MAGIC, "../layout/leaves/dt_mirror_unit.tcl"], cwd=folder / "mag",
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return (folder / "mag" / "dt_mirror_unit.mag").read_bytes()


def test_layout_is_deterministic(tmp_path):
    first = build_leaf(tmp_path / "first")
    second = build_leaf(tmp_path / "second")
    assert first == second
    assert first == COMMITTED.read_bytes()


# ----------------------------------------------------------------------------
# Readers and comparison
# ----------------------------------------------------------------------------

def test_copy_error_read_from_good_log():
    assert copy_error((CASE / "run_good.log").read_text()) == -1.27097


@pytest.mark.parametrize("case", ["run_missing.log", "run_garbled.log", "run_nan.log", "run_twice.log"])
def test_bad_logs_fail(case):
    with pytest.raises(ValueError):
        copy_error((CASE / case).read_text())


@pytest.mark.parametrize("case", ["report_garbled.txt", "report_missing.txt"])
def test_bad_reports_fail(case):
    with pytest.raises(ValueError):
        report_figure((CASE / case).read_text(), "hand copy error")


@pytest.mark.parametrize("bench, expected", [
    (-1.199, True), (-1.201, False), (-0.801, True), (-0.799, False), (1.0, False),
])
def test_copy_window_limits(bench, expected):
    assert in_window(bench, -1.0, *COPY_WINDOW) is expected


def test_zero_hand_figure_fails():
    with pytest.raises(ValueError):
        in_window(-1.0, 0.0, *COPY_WINDOW)


def test_hand_figure_by_hand():
    # 0.09 /V x (0.60 - 0.75) V = -1.35 %
    assert hand_copy_error(0.09, 0.60, 0.75) == pytest.approx(-1.35)


# ----------------------------------------------------------------------------
# Report against the gm/ID table, bench against the report
# ----------------------------------------------------------------------------

def test_report_hand_figure_follows_its_rows():
    text = REPORT.read_text()
    lam = report_figure(text, "gds/id at the reference")
    drain = report_figure(text, "output drain")
    vgs = report_figure(text, r"reference vgs, table")
    hand = report_figure(text, "hand copy error")
    assert hand == pytest.approx(hand_copy_error(lam, drain, vgs), abs=0.01)


def test_report_rows_follow_the_table():
    result = tcl(
        "source sizing/combiner.tcl\n"
        "set vgs 0.6\n"
        "for {set i 0} {$i < 20} {incr i} {\n"
        "    set vgs [combiner::vgs_at nfet_01v8_lvt tt 1.65 1.2 $vgs 12.5e-6]\n"
        "}\n"
        "set point [gmid::at nfet_01v8_lvt tt 1.65 1.2 $vgs $vgs]\n"
        "puts \"$vgs [expr {[dict get $point gds] / [dict get $point id]}]\"\n")
    assert result.returncode == 0, result.stderr
    vgs, lam = (float(word) for word in result.stdout.split()[-2:])
    text = REPORT.read_text()
    assert report_figure(text, r"reference vgs, table") == pytest.approx(vgs, abs=5e-4)
    assert report_figure(text, "gds/id at the reference") == pytest.approx(lam, rel=0.01)


@pytest.fixture(scope="module")
def bench():
    """One signoff sim of the extracted unit at tt."""
    config = bench_config()
    result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "mirror", "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    with open(config, "rb") as handle:
        name = tomllib.load(handle).get("name", config.stem)
    log = ROOT / "build" / "signoff" / f"{name}.sim.mirror" / "spec" / "mirror" / "tt" / "run.log"
    return copy_error(log.read_text())


def test_bench_against_hand_figure(bench):
    hand = report_figure(REPORT.read_text(), "hand copy error")
    assert in_window(bench, hand, *COPY_WINDOW), (bench, hand)
    assert report_figure(REPORT.read_text(), "bench copy error") == pytest.approx(bench, abs=0.01)


@pytest.mark.parametrize("case", ["halved", "doubled", "swapped"])
def test_off_figure_fails_against_hand_figure(bench, case):
    """Half and twice the error, and the error with the two drains swapped."""
    value = {"halved": bench / 2, "doubled": 2 * bench, "swapped": -bench}[case]
    hand = report_figure(REPORT.read_text(), "hand copy error")
    assert not in_window(value, hand, *COPY_WINDOW), (case, value, hand)
