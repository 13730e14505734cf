# ============================================================================
# test_pair_leaf.py    dt_pair netlist, layout builds and offset bench
# ============================================================================

import math
import os
import re
import shutil
import statistics
import subprocess
import tomllib

import pytest

from conftest import ROOT, CASES, tcl, number, in_window

NETLIST = ROOT / "netlist" / "dt_pair.spice"
SIZING = ROOT / "sizing" / "combiner" / "cells.spice"
REPORT = ROOT / "sizing" / "leaves" / "pair.txt"
PAIR_CASES = CASES / "pair"
PORTS = ["DC", "DCB", "C", "CB", "TAIL", "VSS"]
SAMPLES = 40
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile",
         os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")]

# The bench test runs sign-off on this configuration
CONFIG = os.environ.get("PAIR_CONFIG", "signoff/dubtile.toml")

# The kit draws this device's mismatch in its threshold alone, so the hand
# figure is the true sigma, and a sigma from 40 samples spreads 11 % about
# it. The window is a little over two of those spreads.
SIGMA_WINDOW = (0.75, 1.25)


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------


def subckt(text, name):
    """Ports and devices of one subcircuit. Shorted dummies, with every
    terminal on one net, are dropped as LVS drops them."""
    text = re.sub(r"\n\+", " ", text)
    found = re.findall(rf"^\.subckt\s+{name}\s+(.*?)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if len(found) != 1:
        raise ValueError(f"subcircuit {name} found {len(found)} times")
    ports, body = found[0]
    devices = []
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        nets = tuple(fields[1:5])
        params = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        if "w" not in params or "l" not in params:
            raise ValueError(f"{fields[0]} has no w or l")
        if len(set(nets)) == 1:
            continue
        devices.append((nets, fields[5], number(params["w"], f"{fields[0]} w"),
                        number(params["l"], f"{fields[0]} l")))
    return ports.split(), sorted(devices)


def offset_mv(text):
    """The one vos_mv that a bench run printed."""
    found = re.findall(r"^\s*vos_mv\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"vos_mv printed {len(found)} times")
    return number(found[0], "vos_mv")


def sampled_offsets(folder):
    """vos_mv of every mismatch sample of a sim folder, SAMPLES of them."""
    logs = sorted(folder.glob("tt_sample_*/run.log"))
    if len(logs) != SAMPLES:
        raise ValueError(f"{folder}: {len(logs)} samples, expected {SAMPLES}")
    return [offset_mv(log.read_text()) for log in logs]


def report_mv(text, label):
    found = re.findall(rf"^\|\s*{re.escape(label)}\s*\|\s*(\S+)\s+mV\s*\|", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{label!r} found {len(found)} times")
    return number(found[0], label)


def hand_sigma_mv(a_vt_mv_um, width, length):
    """A_vt sqrt(2 / (W L)), W and L of one side in um."""
    return a_vt_mv_um * math.sqrt(2.0 / (width * length))


def kit_a_vt_mv_um():
    result = tcl(f"source {{{ROOT / 'sizing' / 'mcml.tcl'}}}\nputs [dict get [mcml::matching] nfet]\n")
    assert result.returncode == 0, result.stderr
    return number(result.stdout.strip().splitlines()[-1], "A_vt") * 1e3


# ----------------------------------------------------------------------------
# Reader tests
# ----------------------------------------------------------------------------

def test_offset_read_from_good_log():
    assert offset_mv((PAIR_CASES / "run_good.log").read_text()) == 0.0457161


@pytest.mark.parametrize("case", ["run_missing.log", "run_garbled.log", "run_twice.log", "run_nan.log"])
def test_bad_logs_fail(case):
    with pytest.raises(ValueError):
        offset_mv((PAIR_CASES / case).read_text())


def test_short_sample_set_fails(tmp_path):
    for sample in range(1, SAMPLES):
        folder = tmp_path / f"tt_sample_{sample}"
        folder.mkdir()
        shutil.copy(PAIR_CASES / "run_good.log", folder / "run.log")
    with pytest.raises(ValueError):
        sampled_offsets(tmp_path)


@pytest.mark.parametrize("case", ["report_missing.txt", "report_garbled.txt"])
def test_bad_reports_fail(case):
    with pytest.raises(ValueError):
        report_mv((PAIR_CASES / case).read_text(), "offset sigma, hand A_vt figure")


@pytest.mark.parametrize("case", ["nosubckt.spice", "garbled.spice"])
def test_bad_netlists_fail(case):
    with pytest.raises(ValueError):
        subckt((PAIR_CASES / case).read_text(), "dt_pair")


def test_hand_figure_by_hand():
    # 5 mV um over 2 um2 a side: 5 sqrt(1) = 5 mV
    assert hand_sigma_mv(5.0, 2.0, 1.0) == pytest.approx(5.0)


@pytest.mark.parametrize("value, inside", [
    (0.749, False), (0.751, True), (1.249, True), (1.251, False), (-1.0, False), (0.0, False)])
def test_sigma_window(value, inside):
    assert in_window(value, 1.0, *SIGMA_WINDOW) is inside


def test_zero_hand_figure_fails():
    with pytest.raises(ValueError):
        in_window(4.0, 0.0, *SIGMA_WINDOW)


# ----------------------------------------------------------------------------
# Netlist against sizing
# ----------------------------------------------------------------------------

def neutralisers(devices):
    """Devices with source and drain on one output and the gate on the
    other side's input."""
    return [device for device in devices if device[0][0] == device[0][2] and device[0][0] in ("DC", "DCB")]


def test_netlist_equals_sizing():
    """The pair as sized, and one neutraliser a side of the pair's own
    finger, which the combiner bench sized (not the sizing code)."""
    ports, devices = subckt(NETLIST.read_text(), "dt_pair")
    sized_ports, sized = subckt(SIZING.read_text(), "dt_pair")
    assert ports == sized_ports == PORTS
    extra = neutralisers(devices)
    assert sorted(device for device in devices if device not in extra) == sized
    finger = sized[0][1:]
    assert sorted(extra) == sorted([(("DCB", "C", "DCB", "VSS"), *finger), (("DC", "CB", "DC", "VSS"), *finger)])


def test_netlist_has_two_shorted_dummies():
    text = re.sub(r"\n\+", " ", NETLIST.read_text())
    dummies = re.findall(r"^X\S+\s+VSS\s+VSS\s+VSS\s+VSS\s+sky130_fd_pr__nfet_01v8_lvt\s", text, re.M)
    assert len(dummies) == 2


@pytest.mark.parametrize("case", ["wide.spice", "swapped.spice"])
def test_changed_netlist_differs_from_sizing(case):
    _, devices = subckt((PAIR_CASES / case).read_text(), "dt_pair")
    _, sized = subckt(SIZING.read_text(), "dt_pair")
    assert devices != sized


# ----------------------------------------------------------------------------
# Layout builds
# ----------------------------------------------------------------------------

def build_leaf(folder):
    folder.mkdir(parents=True)
    shutil.copytree(ROOT / "layout", folder / "layout")
    (folder / "mag").mkdir()
    result = subprocess.run([*MAGIC, "../layout/leaves/dt_pair.tcl"], stdin=subprocess.DEVNULL,
                            cwd=folder / "mag", capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return (folder / "mag" / "dt_pair.mag").read_bytes()


def build_strip(folder):
    folder.mkdir(parents=True)
    shutil.copytree(ROOT / "layout", folder / "layout")
    (folder / "mag").mkdir()
    shutil.copy(ROOT / "mag" / "dt_pair.mag", folder / "mag" / "dt_pair.mag")
    result = subprocess.run([*MAGIC, "layout/leaves/dt_pair_strip.tcl"], stdin=subprocess.DEVNULL,
                            cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    strips = folder / "build" / "strips"
    return (strips / "dt_pair_strip.mag").read_bytes(), (strips / "dt_pair_strip.spice").read_text()


def test_leaf_build_is_deterministic(tmp_path):
    first = build_leaf(tmp_path / "first")
    second = build_leaf(tmp_path / "second")
    assert first == second
    assert first == (ROOT / "mag" / "dt_pair.mag").read_bytes()
    assert b"\ntimestamp 0\n" in first


def test_strip_build_is_deterministic(tmp_path):
    first = build_strip(tmp_path / "first")
    second = build_strip(tmp_path / "second")
    assert first == second
    layout, netlist = first
    assert netlist.splitlines()[1] == "* generator  layout/leaves/dt_pair_strip.tcl"
    instances = re.findall(r"^X(\S+) (.*) dt_pair$", netlist, re.M)
    assert len(instances) == 10
    # every pair keeps its own tail and gates; only VSS is shared
    for name, nets in instances:
        assert nets.split() == [f"{name}_{port}" for port in PORTS[:-1]] + ["VSS"]
    assert len(re.findall(rb"^use dt_pair ", layout, re.M)) == 10


# ----------------------------------------------------------------------------
# Offset against the hand figure
# ----------------------------------------------------------------------------

def test_report_hand_figure_follows_kit():
    _, devices = subckt(NETLIST.read_text(), "dt_pair")
    side = [device for device in devices if device[0][:2] == ("DC", "C")]
    width = sum(device[2] for device in side)
    length = side[0][3]
    hand = hand_sigma_mv(kit_a_vt_mv_um(), width, length)
    assert report_mv(REPORT.read_text(), "offset sigma, hand A_vt figure") == pytest.approx(hand, abs=0.001)


@pytest.fixture(scope="module")
def offsets():
    """One signoff sim of the extracted pair at tt, 40 samples."""
    result = subprocess.run(["signoff", "sim", CONFIG, "pair", "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    with open(ROOT / CONFIG, "rb") as handle:
        name = tomllib.load(handle).get("name", (ROOT / CONFIG).stem)
    return sampled_offsets(ROOT / "build" / "signoff" / f"{name}.sim.pair" / "spec" / "pair")


def test_extracted_offset_against_hand_figure(offsets):
    sigma = statistics.stdev(offsets)
    report = REPORT.read_text()
    hand = report_mv(report, "offset sigma, hand A_vt figure")
    assert in_window(sigma, hand, *SIGMA_WINDOW), (sigma, hand)
    assert sigma == pytest.approx(report_mv(report, "offset sigma, bench (40 samples)"), rel=0.01)


@pytest.mark.parametrize("case", ["halved", "doubled", "mean"])
def test_off_figure_fails_against_hand_figure(offsets, case):
    """Half and twice the sigma, and the sample mean read in its place."""
    sigma = statistics.stdev(offsets)
    value = {"halved": sigma / 2, "doubled": 2 * sigma, "mean": statistics.mean(offsets)}[case]
    hand = report_mv(REPORT.read_text(), "offset sigma, hand A_vt figure")
    assert not in_window(value, hand, *SIGMA_WINDOW), (case, value, hand)
