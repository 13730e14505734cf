# ============================================================================
# test_ring_check.py    guard-ring check and GDS writer
# ============================================================================

import os
import random
import subprocess

import pytest

from conftest import ROOT, CASES

PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
CHECK = ROOT / "checks" / "ring_check.py"
WRITER = ROOT / "checks" / "write_gds.tcl"
RING_CASES = CASES / "ring"
MAKE_GDS = RING_CASES / "make_gds.py"
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile",
         os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")]


# ----------------------------------------------------------------------------
# Runners
# ----------------------------------------------------------------------------

def run_check(*arguments):
    return subprocess.run([PYTHON_EXE, str(CHECK), *map(str, arguments)], capture_output=True,
                          text=True, cwd=ROOT, timeout=120)


def case_gds(name, folder):
    """Case GDS is written under the KLayout Python, since the test venv has
    no klayout module."""
    target = folder / f"{name}.gds"
    result = subprocess.run([PYTHON_EXE, str(MAKE_GDS), str(RING_CASES / f"{name}.json"), str(target)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return target


def run_magic(script, env, cwd):
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment.update(env)
    return subprocess.run([*MAGIC, str(script)], stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, cwd=cwd, env=environment, timeout=300)


def last_line(result):
    lines = result.stdout.strip().splitlines()
    return lines[-1] if lines else ""


def assert_fails(result, *messages):
    assert result.returncode == 1, result.stdout + result.stderr
    assert "FAIL" in last_line(result), result.stdout
    for message in messages:
        assert message in result.stderr, result.stderr


# ----------------------------------------------------------------------------
# Rings drawn as rectangles
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, rings", [
    ("closed", 1),
    ("two", 2),
    ("shared_side", 2),
    ("nested", 2),
    ("offset", 1),
    ("strap", 1),
])
def test_closed_rings_pass(tmp_path, name, rings):
    result = run_check(case_gds(name, tmp_path), name, "--rings", rings)
    assert result.returncode == 0, result.stdout + result.stderr
    ring_lines = [line for line in result.stdout.splitlines() if line.startswith("ring ") and
                  "closed on tap, li1 and met1" in line]
    assert len(ring_lines) == rings, result.stdout
    assert last_line(result) == f"ring check: {name}: {rings} of {rings} rings closed"


@pytest.mark.parametrize("name, rings, messages", [
    ("gap", 1, ["met1: gap at (4.000, 9.000) to (4.500, 10.000) um"]),
    ("segment", 1, [f"{layer}: gap at (4.000, 9.000) to (4.500, 10.000) um" for layer in ("tap", "li1", "met1")]),
    ("gap_step", 1, ["li1: gap at (5.000, 9.000) to (5.005, 10.000) um"]),
    ("no_li1", 1, ["li1: no ring around (1.000, 1.000) to (9.000, 9.000) um"]),
    ("no_implant", 1, ["tap: tap without p+ implant (psdm) at (0.000, 6.000) to (10.000, 10.000) um"]),
    ("apart", 1, ["li1: no ring", "met1: no ring"]),
    ("corner", 1, ["open ring around (1.000, 1.000) to (9.000, 9.000) um: li1:"]),
    ("empty", 1, ["found 0 closed rings, 1 listed"]),
    ("closed", 2, ["found 1 closed rings, 2 listed"]),
    ("two", 1, ["found 2 closed rings, 1 listed"]),
])
def test_open_or_miscounted_rings_fail(tmp_path, name, rings, messages):
    result = run_check(case_gds(name, tmp_path), name, "--rings", rings)
    assert_fails(result, *messages)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    assert_fails(run_check(tmp_path / "none.gds", "closed", "--rings", 1), "no GDS file")


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(12).randbytes(4096))
    assert_fails(run_check(garbled, "closed", "--rings", 1), "not a GDS stream")


def test_truncated_gds_fails(tmp_path):
    whole = case_gds("closed", tmp_path).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[:len(whole) // 2])
    assert_fails(run_check(cut, "closed", "--rings", 1), "cannot read")


def test_wrong_cell_fails(tmp_path):
    assert_fails(run_check(case_gds("closed", tmp_path), "dt_pair_ring", "--rings", 1),
                 "no cell dt_pair_ring", "top cells: closed")


@pytest.mark.parametrize("arguments", [
    ["--rings", "0"],
    ["--rings", "-1"],
    ["--rings", "one"],
    ["--rings", "1.5"],
    [],
    ["--rings", "1", "extra"],
])
def test_bad_arguments_fail(tmp_path, arguments):
    result = run_check(case_gds("closed", tmp_path), "closed", *arguments)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "rings closed" not in result.stdout


# ----------------------------------------------------------------------------
# Rings drawn in Magic
# ----------------------------------------------------------------------------

# Sides of a 10 um ring, 1 um wide
SIDES = "0 0 10 1  0 9 10 10  0 1 1 9  9 1 10 9"

DRAW = """
load ring_magic
foreach {{x1 y1 x2 y2}} {{{sides}}} {{
    box ${{x1}}um ${{y1}}um ${{x2}}um ${{y2}}um
    paint {tap}
    paint locali
    paint metal1
}}
{extra}
save [file join $env(DRAW_DIR) ring_magic.mag]
quit -noprompt
"""


@pytest.mark.parametrize("tap, extra, messages", [
    ("psubdiff", "", None),
    ("psubdiff", "box 4um 9um 4.5um 10um\nerase metal1", ["met1: gap at (4.000, 9.000) to (4.500, 10.000) um"]),
    ("psubdiff", "box 9um 1um 10um 9um\nerase psubdiff\npaint nsubdiff", ["tap without p+ implant"]),
], ids=["closed", "met1_gap", "ntap_side"])
def test_magic_ring_through_writer(tmp_path, tap, extra, messages):
    script = tmp_path / "draw.tcl"
    script.write_text(DRAW.format(sides=SIDES, tap=tap, extra=extra))
    drawn = run_magic(script, {"DRAW_DIR": str(tmp_path)}, tmp_path)
    assert (tmp_path / "ring_magic.mag").is_file(), drawn.stdout + drawn.stderr

    gds = tmp_path / "gds" / "ring_magic.gds"
    written = run_magic(WRITER, {"DT_CELL": "ring_magic", "DT_MAG_PATH": str(tmp_path),
                                 "DT_GDS": str(gds)}, ROOT)
    assert written.returncode == 0, written.stdout + written.stderr
    assert gds.is_file()

    result = run_check(gds, "ring_magic", "--rings", 1)
    if messages is None:
        assert result.returncode == 0, result.stdout + result.stderr
        assert last_line(result) == "ring check: ring_magic: 1 of 1 rings closed"
    else:
        assert_fails(result, *messages)


# ----------------------------------------------------------------------------
# GDS writer
# ----------------------------------------------------------------------------

def test_writer_writes_a_leaf(tmp_path):
    gds = tmp_path / "dt_mcml.gds"
    written = run_magic(WRITER, {"DT_CELL": "dt_mcml", "DT_GDS": str(gds)}, ROOT)
    assert written.returncode == 0, written.stdout + written.stderr
    assert gds.read_bytes()[:4] == b"\x00\x06\x00\x02"

    # The leaf holds no ring, so the check reads it and finds none
    assert_fails(run_check(gds, "dt_mcml", "--rings", 1), "found 0 closed rings, 1 listed")


@pytest.mark.parametrize("env, message", [
    ({"DT_CELL": "dt_nothere"}, "no dt_nothere.mag"),
    ({"DT_CELL": "dt mcml"}, "DT_CELL must name a cell"),
    ({}, "DT_CELL must name a cell"),
    ({"DT_CELL": "dt_mcml", "DT_GDS": "out.txt"}, "output must end in .gds"),
])
def test_writer_rejects(tmp_path, env, message):
    environment = {"DT_GDS": str(tmp_path / "out.gds"), **env}
    if "DT_CELL" not in env:
        environment["DT_CELL"] = ""
    written = run_magic(WRITER, environment, tmp_path)
    assert written.returncode == 1, written.stdout + written.stderr
    assert message in written.stderr
    assert not (tmp_path / "out.gds").exists()


def test_writer_rejects_missing_subcell(tmp_path):
    (tmp_path / "orphan.mag").write_text(
        "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
        "use dt_nothere  dt_nothere_0\ntransform 1 0 0 0 1 0\nbox 0 0 10 10\n<< end >>\n")
    written = run_magic(WRITER, {"DT_CELL": "orphan", "DT_MAG_PATH": str(tmp_path),
                                 "DT_GDS": str(tmp_path / "orphan.gds")}, tmp_path)
    assert written.returncode == 1, written.stdout + written.stderr
    assert "subcell dt_nothere of orphan has no .mag file" in written.stderr
    assert not (tmp_path / "orphan.gds").exists()
