# ============================================================================
# test_combiner_tiler.py    combiner tiler, its strip and dt_taps_7
# ============================================================================

import re
import shutil

import pytest

from conftest import ROOT, CASES, magic


# ----------------------------------------------------------------------------
# Runners
# ----------------------------------------------------------------------------

def tiler(size, folder, root=ROOT):
    return magic("tilers/dt_combiner_N.tcl", root, {"COMBINER": f"{size} {folder}"})


def project_copy(folder, ring=ROOT / "mag" / "dt_pair_ring.mag"):
    shutil.copytree(ROOT / "layout", folder / "layout")
    (folder / "mag").mkdir()
    for leaf in ("dt_pair", "dt_guard"):
        shutil.copy(ROOT / "mag" / f"{leaf}.mag", folder / "mag")
    if ring:
        shutil.copy(ring, folder / "mag" / "dt_pair_ring.mag")
    return folder


def ports(size):
    return (["OUTP", "OUTN"] + [f"C{n}" for n in range(1, size + 1)] + [f"CB{n}" for n in range(1, size + 1)]
            + [f"TAIL{n}" for n in range(1, size + 1)] + ["VSS"])


# ----------------------------------------------------------------------------
# Tiler
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("size", [1, 4, 16])
def test_drains_cross_on_even_pairs(tmp_path, size):
    result = tiler(size, tmp_path)
    assert result.returncode == 0, result.stderr
    spice = (tmp_path / f"dt_combiner_{size}.spice").read_text()
    assert "generator  layout/tilers/combiner_tiler.tcl" in spice.splitlines()[1]
    assert re.search(rf"^\.subckt dt_combiner_{size} {' '.join(ports(size))}$", spice, re.M)
    pairs = re.findall(r"^Xpair(\d+) (\S+) (\S+) C(\d+) CB(\d+) TAIL(\d+) VSS dt_pair_ring$", spice, re.M)
    assert len(pairs) == size
    for pair, dc, dcb, c, cb, tail in pairs:
        assert pair == c == cb == tail
        crossed = int(pair) % 2 == 0
        assert (dc, dcb) == (("OUTN", "OUTP") if crossed else ("OUTP", "OUTN")), pair
    assert "m=" not in spice
    layout = (tmp_path / f"dt_combiner_{size}.mag").read_text()
    assert len(re.findall(r"^use dt_pair_ring ", layout, re.M)) == size
    labels = re.findall(r"^rlabel \S+ .* (\S+)$", layout, re.M)
    assert labels == ports(size)


@pytest.mark.parametrize("size, message", [
    ("0", "outside 1 to 16"),
    ("17", "outside 1 to 16"),
    ("2.5", "not a whole number"),
    ("x", "not a whole number"),
])
def test_bad_size_fails_and_writes_nothing(tmp_path, size, message):
    folder = tmp_path / "out"
    result = tiler(size, folder)
    assert result.returncode == 1
    assert message in result.stderr, result.stderr
    assert not folder.exists()


def test_missing_leaf_fails_and_writes_nothing(tmp_path):
    root = project_copy(tmp_path / "project", ring=None)
    folder = tmp_path / "out"
    result = tiler(4, folder, root)
    assert result.returncode == 1
    assert "dt_pair_ring.mag is missing" in result.stderr, result.stderr
    assert not folder.exists()


def test_leaf_without_gate_pin_fails_and_writes_nothing(tmp_path):
    """The case file is dt_pair_ring.mag with its C label taken out."""
    root = project_copy(tmp_path / "project", ring=CASES / "combiner_tiler" / "dt_pair_ring.mag")
    folder = tmp_path / "out"
    result = tiler(4, folder, root)
    assert result.returncode == 1
    assert "has no C pin on metal2" in result.stderr, result.stderr
    assert not folder.exists()


# ----------------------------------------------------------------------------
# Strip
# ----------------------------------------------------------------------------

def test_missing_size_stops_the_strip(tmp_path):
    root = project_copy(tmp_path / "project")
    for size in (1, 2):
        assert tiler(size, root / "build" / "combiners", root).returncode == 0
    result = magic("tilers/dt_combiner_N_strip.tcl", root, {"DT_SIZES": "1 2 3"})
    assert result.returncode == 1
    assert "dt_combiner_3.mag is missing" in result.stderr, result.stderr
    assert not (root / "build" / "strips").exists()


# ----------------------------------------------------------------------------
# dt_taps_7
# ----------------------------------------------------------------------------

def taps_copy(folder, tails=None):
    root = project_copy(folder)
    shutil.copytree(ROOT / "build" / "mirrors", root / "build" / "mirrors")
    assert tiler(7, root / "build" / "combiners", root).returncode == 0
    if tails:
        script = root / "layout" / "blocks" / "dt_taps_7.tcl"
        text = script.read_text()
        assert "set tails {16 16 16 16 16 16 16}" in text
        script.write_text(text.replace("set tails {16 16 16 16 16 16 16}", f"set tails {{{tails}}}"))
    return root


def test_taps_pins_follow_the_schematic(tmp_path):
    root = taps_copy(tmp_path / "project")
    result = magic("blocks/dt_taps_7.tcl", root)
    assert result.returncode == 0, result.stderr
    layout = (root / "build" / "blocks" / "dt_taps_7.mag").read_text()
    netlist = (ROOT / "netlist" / "dt_taps_7.spice").read_text()
    header = re.search(r"^\.subckt dt_taps_7 (.*(?:\n\+.*)*)", netlist, re.M).group(1)
    assert re.findall(r"^rlabel \S+ .* (\S+)$", layout, re.M) == header.replace("+", " ").split()
    assert len(re.findall(r"^use dt_mirror_16 ", layout, re.M)) == 7
    assert len(re.findall(r"^use dt_combiner_7 ", layout, re.M)) == 1
    assert len(re.findall(r"^Xtail\d TAIL(\d) I\1 VSS dt_mirror_16$", netlist, re.M)) == 7


@pytest.mark.parametrize("tails, message", [
    ("16 16 16 16 16 16", "6 tails listed for 7 pairs"),
    ("16 16 17 16 16 16 16", "tail size \"17\" is not one of"),
])
def test_bad_tails_fail_and_write_nothing(tmp_path, tails, message):
    root = taps_copy(tmp_path / "project", tails)
    result = magic("blocks/dt_taps_7.tcl", root)
    assert result.returncode == 1
    assert message in result.stderr, result.stderr
    assert not (root / "build" / "blocks").exists()


def test_taps_without_combiner_fail(tmp_path):
    root = taps_copy(tmp_path / "project")
    (root / "build" / "combiners" / "dt_combiner_7.mag").unlink()
    result = magic("blocks/dt_taps_7.tcl", root)
    assert result.returncode == 1
    assert "dt_combiner_7.mag is missing" in result.stderr, result.stderr
    assert not (root / "build" / "blocks").exists()
