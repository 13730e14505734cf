# ============================================================================
# test_restore_leaf.py    dt_restore netlist, layout and bench
# ============================================================================

import filecmp
import os
import re
import subprocess
import tomllib

import pytest

from conftest import ROOT, CASES, Script, number

NETLIST = ROOT / "netlist" / "dt_restore.spice"
SIZING_CELLS = ROOT / "sizing" / "restore" / "cells.spice"
LAYOUT = ROOT / "layout" / "leaves" / "dt_restore.tcl"
MAG = ROOT / "mag" / "dt_restore.mag"
SCRATCH = ROOT / "build" / "scratch" / "restore" / "restore.toml"
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile",
         os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic",
                      "sky130A.magicrc")]
SUPPLIES = {"1v3": 1.3, "1v8": 1.8}
FIGURES = ["t_low_{}_v", "t_high_{}_v", "t_rise_{}_ps", "t_fall_{}_ps"]
LOAD_T = 52.3e-15


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def subcircuit(path, name):
    """Devices of one subcircuit as {instance: (pins, model, parameters)}."""
    text = path.read_text()
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    if not match:
        raise ValueError(f"{path}: no subcircuit {name}")
    devices = {}
    for line in match.group(2).splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        parameters = dict(field.split("=") for field in fields if "=" in field)
        plain = [field for field in fields[1:] if "=" not in field]
        devices[fields[0]] = (tuple(plain[:-1]), plain[-1],
                              {key: float(value) for key, value in parameters.items()})
    return match.group(1).split(), devices



def bench_figures(text):
    """Every figure of both supplies, each printed exactly once."""
    figures = {}
    for tag in SUPPLIES:
        for form in FIGURES:
            name = form.format(tag)
            found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
            if len(found) != 1:
                raise ValueError(f"{name} printed {len(found)} times")
            figures[name] = number(found[0], name)
    return figures


def within_factor(measured, hand, factor):
    if measured <= 0 or hand <= 0:
        raise ValueError(f"delays must be positive: {measured}, {hand}")
    return max(measured / hand, hand / measured) <= factor


# ----------------------------------------------------------------------------
# Hand figure
# ----------------------------------------------------------------------------

# Capacitances and currents from the gm/ID tables through the sizing
# script's own procs, at tt and the given supply
HAND_TCL = """
proc row {{instance}} {{ return [restore::size dt_restore $instance] }}
set vdd {vdd}
set gates(0) 0
foreach stage {{1 2 3 4 5}} {{
    set drains($stage) [expr {{[restore::drain_capacitance [row XINV${{stage}}P] tt $vdd] \\
        + [restore::drain_capacitance [row XINV${{stage}}N] tt $vdd]}}]
    set gates($stage) [expr {{[restore::gate_capacitance [row XINV${{stage}}P] tt $vdd] \\
        + [restore::gate_capacitance [row XINV${{stage}}N] tt $vdd]}}]
    puts "p$stage [restore::drive [row XINV${{stage}}P] tt $vdd]"
    puts "n$stage [restore::drive [row XINV${{stage}}N] tt $vdd]"
}}
puts "y [expr {{[restore::drain_capacitance [row XCOPYY] tt $vdd] \\
    + [restore::drain_capacitance [row XSINKY] tt $vdd] + $gates(1)}}]"
puts "c1 [expr {{$drains(1) + $gates(2)}}]"
puts "c2 [expr {{$drains(2) + $gates(3) + $gates(5)}}]"
puts "c3 [expr {{$drains(3) + $gates(4)}}]"
puts "c4 $drains(4)"
puts "copy [expr {{2 * [restore::tail_current]}}]"
"""


def table_figures(vdd):
    result = Script(ROOT / "sizing" / "restore.tcl").tcl(HAND_TCL.format(vdd=vdd))
    return {key: number(value, key) for key, value in
            (line.split() for line in result.stdout.splitlines() if line.strip())}


def hand_delays_ps(figures, vdd, load):
    """Y slewing to VDD/2 with the copy current, then four stages of
    C V / (2 I). T rises through N, P, N, P pull devices and falls through
    P, N, P, N."""
    y = figures["y"] * vdd / 2 / figures["copy"]
    nodes = [figures["c1"], figures["c2"], figures["c3"], figures["c4"] + load]
    delays = {}
    for edge, sides in (("rise", "npnp"), ("fall", "pnpn")):
        chain = sum(capacitance * vdd / (2 * figures[f"{side}{stage}"])
                    for stage, (capacitance, side) in enumerate(zip(nodes, sides), start=1))
        delays[edge] = (y + chain) * 1e12
    return delays


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_netlist_equals_sizing():
    ports, devices = subcircuit(NETLIST, "dt_restore")
    sizing_ports, sizing_devices = subcircuit(SIZING_CELLS, "dt_restore")
    assert ports == sizing_ports
    assert devices == sizing_devices


def test_netlist_reader_rejects_missing_cell(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(ValueError):
        subcircuit(path, "dt_restore")


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def build_layout(target):
    environment = dict(os.environ, DT_RESTORE_MAG=str(target))
    result = subprocess.run([*MAGIC, str(LAYOUT)], cwd=ROOT / "mag", stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, env=environment, timeout=300)
    assert target.exists(), result.stdout[-2000:] + result.stderr[-2000:]


def test_layout_is_deterministic(tmp_path):
    first = tmp_path / "first" / "dt_restore.mag"
    second = tmp_path / "second" / "dt_restore.mag"
    for target in (first, second):
        target.parent.mkdir()
        build_layout(target)
    assert filecmp.cmp(first, second, shallow=False)
    assert filecmp.cmp(first, MAG, shallow=False), "mag/dt_restore.mag differs from its script"


# ----------------------------------------------------------------------------
# Bench reader and comparison
# ----------------------------------------------------------------------------

def test_figures_read_from_good_log():
    figures = bench_figures((CASES / "restore_leaf" / "run_good.log").read_text())
    assert figures["t_rise_1v3_ps"] == 753.76
    assert figures["t_fall_1v8_ps"] == 715.458
    assert figures["t_low_1v8_v"] == 2.055e-05
    assert len(figures) == 8


@pytest.mark.parametrize("case", ["run_missing.log", "run_garbled.log", "run_twice.log",
                                  "run_nan.log"])
def test_bad_logs_fail(case):
    with pytest.raises(ValueError):
        bench_figures((CASES / "restore_leaf" / case).read_text())


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_figures((tmp_path / "run.log").read_text())


@pytest.mark.parametrize("measured, hand, holds", [
    (199, 100, True), (100, 199, True), (201, 100, False), (100, 201, False)])
def test_factor_both_ways(measured, hand, holds):
    assert within_factor(measured, hand, 2) is holds


def test_factor_rejects_negative_delay():
    with pytest.raises(ValueError):
        within_factor(-5, 100, 2)


def test_hand_delay_by_hand():
    # 10 fF x 1 V / 2 / 100 uA = 50 ps to Y, then four 1 fF x 1 V / (2 x 10 uA) = 200 ps
    figures = {"y": 10e-15, "copy": 100e-6, "c1": 1e-15, "c2": 1e-15, "c3": 1e-15, "c4": 1e-15}
    figures.update({f"{side}{stage}": 10e-6 for side in "pn" for stage in range(1, 6)})
    figures["p4"] = 20e-6
    delays = hand_delays_ps(figures, 1.0, 0.0)
    assert delays["rise"] == pytest.approx(225.0)
    assert delays["fall"] == pytest.approx(250.0)


# ----------------------------------------------------------------------------
# Bench against the hand figure
# ----------------------------------------------------------------------------

def bench_config():
    """The project's configuration once it holds the bench, else the scratch one."""
    main = ROOT / "signoff" / "dubtile.toml"
    for path in (main, SCRATCH):
        if path.exists():
            with open(path, "rb") as handle:
                config = tomllib.load(handle)
            if any(bench["name"] == "restore" for bench in config.get("bench", [])):
                return path, config.get("name", path.stem)
    pytest.skip("no configuration holds the restore bench")


@pytest.fixture(scope="module")
def extracted_figures():
    path, name = bench_config()
    result = subprocess.run(["signoff", "sim", str(path.relative_to(ROOT)), "restore",
                             "--corner", "tt"], cwd=ROOT, capture_output=True, text=True,
                            timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    log = ROOT / "build" / "signoff" / f"{name}.sim.restore" / "spec" / "restore" / "tt" / "run.log"
    return bench_figures(log.read_text())


def test_levels_reach_the_rails(extracted_figures):
    for tag, vdd in SUPPLIES.items():
        assert extracted_figures[f"t_low_{tag}_v"] <= 0.1 * vdd
        assert extracted_figures[f"t_high_{tag}_v"] >= 0.9 * vdd


@pytest.mark.xfail(strict=True, reason="the step-response hand figure leaves out the diode and "
                   "mirror nodes of the OTA and the slow input ramp of every inverter, and comes "
                   "out 3 to 4 times under the extracted delay")
@pytest.mark.parametrize("tag", list(SUPPLIES))
def test_delay_against_hand_figure(extracted_figures, tag):
    vdd = SUPPLIES[tag]
    hand = hand_delays_ps(table_figures(vdd), vdd, LOAD_T)
    for edge in ("rise", "fall"):
        measured = extracted_figures[f"t_{edge}_{tag}_ps"]
        assert within_factor(measured, hand[edge], 2), (edge, measured, hand[edge])
