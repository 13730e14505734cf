# ============================================================================
# test_cap_leaf.py    dt_cap netlist, layout scripts and unit capacitance
# ============================================================================

import os
import pathlib
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, CASES, number

NETLIST = ROOT / "netlist" / "dt_cap.spice"
SIZING = ROOT / "sizing" / "opamp" / "cells.spice"
SUMMARY = ROOT / "sizing" / "opamp" / "summary.txt"
REPORT = ROOT / "sizing" / "leaves" / "cap.txt"
COMMITTED = ROOT / "mag" / "dt_cap.mag"
CASE = CASES / "cap"
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
COMBINED = PDK / "libs.tech" / "combined"
MODEL = "sky130_fd_pr__cap_mim_m3_1"
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile",
         str(PDK / "libs.tech" / "magic" / "sky130A.magicrc")]
TOLERANCE = 0.10


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def subcircuit(text, cell):
    found = re.search(rf"^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise ValueError(f"no subcircuit {cell}")
    return found.group(1)


def mim_units(text, cell, prefix="X"):
    """(nodes, w, l) of every MIM instance in one subcircuit."""
    rows = []
    for line in subcircuit(text, cell).splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or not words[0].upper().startswith(prefix):
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        if plain[-1] != MODEL:
            continue
        if set(values) - {"w", "l"}:
            raise ValueError(f"unexpected parameter: {line}")
        if "w" not in values or "l" not in values:
            raise ValueError(f"MIM without w and l: {line}")
        rows.append((tuple(plain[:-1]), number(values["w"], "w"), number(values["l"], "l")))
    if not rows:
        raise ValueError(f"{cell} holds no {MODEL}")
    return rows


def opamp_unit(text):
    """Width and length of the op-amp's Miller unit, and how many there are."""
    units = mim_units(text, "dt_opamp", prefix="XCC")
    sizes = {(w, l) for _, w, l in units}
    if len(sizes) != 1:
        raise ValueError(f"XCC units differ: {sorted(sizes)}")
    (w, l), = sizes
    return w, l, len(units)


def summary_cap(text):
    """Unit count, w, l and total fF of the Miller capacitor in the summary."""
    found = re.findall(r"(\d+) MIM units of (\S+) x (\S+) um \((\S+) fF at tt\)", text)
    if len(found) != 1:
        raise ValueError(f"Miller capacitor given {len(found)} times")
    count, w, l, total = found[0]
    return (int(count), number(w, "unit w"), number(l, "unit l"), number(total, "Miller fF"))


def model_parameter(text, name):
    """Nominal value of one kit parameter, the constant before corner_factor."""
    found = re.findall(rf"^\.param\s+{name}\s*=\s*\{{\s*([^+*{{}}\s]+)\s*\+\s*corner_factor", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{name} given {len(found)} times")
    return number(found[0], name)


def tt_cap_parameters():
    """The capacitor parameter file that the kit's tt section includes."""
    library = (COMBINED / "sky130.lib.spice").read_text()
    section = re.search(r"^\.lib tt\s*$(.*?)^\.endl tt", library, re.M | re.S)
    if not section:
        raise ValueError("no tt section")
    found = re.findall(r"^\.include\s+(\S*parameters_cap\S*)", section.group(1), re.M)
    if len(found) != 1:
        raise ValueError(f"tt includes {len(found)} capacitor parameter files")
    return (COMBINED / found[0]).read_text()


def unit_cap_ff(area, delta, w, l):
    """The kit's MIM model: area coefficient (F/um2) over w and l grown by delta (m)."""
    grow = delta * 1e6
    return area * (w + grow) * (l + grow) * 1e15


def agrees(hand, target):
    return abs(hand - target) <= TOLERANCE * abs(target)


def report_figure(text, label):
    found = re.findall(rf"^\s*{label}\s+(\S+)\s+\S+\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{label} given {len(found)} times")
    return number(found[0], label)


# ----------------------------------------------------------------------------
# Netlist against the op-amp sizing
# ----------------------------------------------------------------------------

def test_netlist_is_one_opamp_unit():
    units = mim_units(NETLIST.read_text(), "dt_cap")
    w, l, _ = opamp_unit(SIZING.read_text())
    assert units == [(("TOP", "BOT"), w, l)]


def test_opamp_unit_matches_summary():
    w, l, count = opamp_unit(SIZING.read_text())
    assert summary_cap(SUMMARY.read_text())[:3] == (count, w, l)


@pytest.mark.parametrize("case", ["netlist_two.spice", "netlist_wide.spice", "netlist_swapped.spice"])
def test_changed_netlist_differs(case):
    w, l, _ = opamp_unit(SIZING.read_text())
    assert mim_units((CASE / case).read_text(), "dt_cap") != [(("TOP", "BOT"), w, l)]


@pytest.mark.parametrize("case", ["netlist_none.spice", "netlist_garbled.spice", "netlist_mult.spice"])
def test_bad_netlist_fails(case):
    with pytest.raises(ValueError):
        mim_units((CASE / case).read_text(), "dt_cap")


# ----------------------------------------------------------------------------
# Unit capacitance by hand
# ----------------------------------------------------------------------------

def test_kit_model_form():
    text = (COMBINED / "continuous" / "models_capacitors.spice").read_text()
    body = subcircuit(text, MODEL)
    assert re.search(r"wc\s*=\s*\{w\+sw_cap_mim_dw\*1e6\}", body)
    assert re.search(r"lc\s*=\s*\{l\+sw_cap_mim_dw\*1e6\}", body)
    assert re.search(r"carea\s*=\s*\{sw_cap_mim_ca\*wc\*lc\b", body)


def test_unit_cap_against_summary():
    parameters = tt_cap_parameters()
    area = model_parameter(parameters, "sw_cap_mim_ca")
    delta = model_parameter(parameters, "sw_cap_mim_dw")
    _, w, l = mim_units(NETLIST.read_text(), "dt_cap")[0]
    count, _, _, total = summary_cap(SUMMARY.read_text())
    hand = unit_cap_ff(area, delta, w, l)
    assert agrees(hand, total / count), (hand, total / count)


def test_report_unit_cap():
    parameters = tt_cap_parameters()
    _, w, l = mim_units(NETLIST.read_text(), "dt_cap")[0]
    hand = unit_cap_ff(model_parameter(parameters, "sw_cap_mim_ca"),
                       model_parameter(parameters, "sw_cap_mim_dw"), w, l)
    assert report_figure(REPORT.read_text(), "unit capacitance, hand") == pytest.approx(hand, abs=0.01)


def test_hand_formula():
    # 2 fF/um2 x (10 + 0.15) um x (10 + 0.15) um
    assert unit_cap_ff(2e-15, 1.5e-7, 10, 10) == pytest.approx(206.045)


@pytest.mark.parametrize("hand, expected", [
    (109.9, True), (110.1, False), (90.1, True), (89.9, False),
])
def test_agreement_limits(hand, expected):
    assert agrees(hand, 100.0) is expected


@pytest.mark.parametrize("case", ["params_missing.spice", "params_garbled.spice"])
def test_bad_parameters_fail(case):
    with pytest.raises(ValueError):
        model_parameter((CASE / case).read_text(), "sw_cap_mim_ca")


@pytest.mark.parametrize("case", ["summary_missing.txt", "summary_garbled.txt"])
def test_bad_summary_fails(case):
    with pytest.raises(ValueError):
        summary_cap((CASE / case).read_text())


# ----------------------------------------------------------------------------
# Layout scripts
# ----------------------------------------------------------------------------

def magic(script, cwd):
    result = subprocess.run([*MAGIC, script], cwd=cwd, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return result


def build(folder):
    folder.mkdir(parents=True)
    shutil.copytree(ROOT / "layout", folder / "layout")
    (folder / "mag").mkdir()
    magic("../layout/leaves/dt_cap.tcl", folder / "mag")
    magic("layout/leaves/dt_cap_strip.tcl", folder)
    strips = folder / "build" / "strips"
    return [(folder / "mag" / "dt_cap.mag").read_bytes(),
            (strips / "dt_cap_strip.mag").read_bytes(),
            (strips / "dt_cap_strip.spice").read_bytes()]


def test_layout_is_deterministic(tmp_path):
    first = build(tmp_path / "first")
    second = build(tmp_path / "second")
    assert first == second
    assert first[0] == COMMITTED.read_bytes()


def test_strip_netlist(tmp_path):
    text = build(tmp_path / "strip")[2].decode()
    assert "generated by layout/leaves/dt_cap_strip.tcl" in text.splitlines()[1]
    assert re.search(r"^\.subckt dt_cap_strip TOP BOT$", text, re.M)
    units = subcircuit(text, "dt_cap_strip").split("\n")[1:-1]
    assert [line.split(None, 1)[1] for line in units] == ["TOP BOT dt_cap"] * 16


def test_strip_without_leaf_writes_nothing(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    result = magic("layout/leaves/dt_cap_strip.tcl", tmp_path)
    assert "dt_cap.mag is missing" in result.stdout + result.stderr
    assert not (tmp_path / "build").exists()


def test_strip_with_unlabelled_leaf_writes_nothing(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    (tmp_path / "mag").mkdir()
    text = COMMITTED.read_text().replace(" TOP\n", " PLATE\n")
    (tmp_path / "mag" / "dt_cap.mag").write_text(text)
    result = magic("layout/leaves/dt_cap_strip.tcl", tmp_path)
    assert "no TOP label" in result.stdout + result.stderr
    assert not (tmp_path / "build").exists()
