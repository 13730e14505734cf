# ============================================================================
# test_ring_tiler.py    dt_guard leaf and the guard-ring tiler
# ============================================================================

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, CASES

MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile",
         os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")]
LEAF = ROOT / "mag" / "dt_guard.mag"
PITCH = 0.48
PAIR_RING_HEIGHT = 8.16


# ----------------------------------------------------------------------------
# Runners
# ----------------------------------------------------------------------------

def magic(script, root=ROOT, env=None):
    environment = dict(os.environ)
    environment.update(env or {})
    return subprocess.run([*MAGIC, str(root / "layout" / script)], stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, cwd=root / "mag", timeout=120,
                          env=environment)


def tiler(name, width, height, folder, root=ROOT):
    return magic("tilers/dt_guard_ring.tcl", root, {"RING": f"{name} {width} {height} {folder}"})


def copy_tree(folder, leaf=None):
    """A project copy holding the layout scripts and, if given, a leaf."""
    shutil.copytree(ROOT / "layout", folder / "layout")
    (folder / "mag").mkdir()
    if leaf:
        shutil.copy(leaf, folder / "mag" / "dt_guard.mag")
    return folder


def placements(path):
    """Lower left corners of every instance in a .mag file, in internal units."""
    text = path.read_text()
    scale = 2 if re.search(r"^magscale 1 2$", text, re.M) else 1
    found = re.findall(r"^use (\S+) .*\n.*\ntransform 1 0 (-?\d+) 0 1 (-?\d+)$", text, re.M)
    return [(cell, int(x) * 2 // scale, int(y) * 2 // scale) for cell, x, y in found]


# ----------------------------------------------------------------------------
# Leaf
# ----------------------------------------------------------------------------

def test_leaf_netlist_has_one_port_and_no_device():
    text = (ROOT / "netlist" / "dt_guard.spice").read_text()
    assert re.search(r"^\.subckt dt_guard VSS$", text, re.M)
    assert not re.search(r"^[XxMm]", text, re.M)


def test_leaf_layers_reach_every_edge():
    text = LEAF.read_text()
    side = round(PITCH / 0.005)

    def rects(layer):
        block = re.search(rf"^<< {layer} >>\n((?:rect .*\n)+)", text, re.M).group(1)
        return [tuple(map(int, line.split()[1:])) for line in block.splitlines()]

    # Magic stores a layer under a contact as the contact, so each pair
    # together must tile the whole square
    for layer, contact in (("psubdiff", "psubdiffcont"), ("locali", "viali"), ("metal1", "viali")):
        shapes = rects(layer) + rects(contact)
        assert min(r[0] for r in shapes) == 0 and min(r[1] for r in shapes) == 0, layer
        assert max(r[2] for r in shapes) == side and max(r[3] for r in shapes) == side, layer
        assert sum((r[2] - r[0]) * (r[3] - r[1]) for r in shapes) == side * side, layer


def test_leaf_rebuilds_byte_identical(tmp_path):
    root = copy_tree(tmp_path)
    result = magic("leaves/dt_guard.tcl", root)
    assert result.returncode == 0, result.stderr
    assert (root / "mag" / "dt_guard.mag").read_bytes() == LEAF.read_bytes()


# ----------------------------------------------------------------------------
# Tiler
# ----------------------------------------------------------------------------

def test_good_ring_is_closed(tmp_path):
    out = tmp_path / "rings"
    result = tiler("ring_2x3", 2 * PITCH, 3 * PITCH, out)
    assert result.returncode == 0, result.stderr
    assert "4 x 5 segments" in result.stdout
    step = round(PITCH / 0.005)
    found = placements(out / "ring_2x3.mag")
    assert {cell for cell, *_ in found} == {"dt_guard"}
    expected = {(i * step, j * step) for i in range(4) for j in range(5) if i in (0, 3) or j in (0, 4)}
    assert sorted((x, y) for _, x, y in found) == sorted(expected)
    spice = (out / "ring_2x3.spice").read_text()
    assert spice.splitlines()[1] == "* generator  layout/tilers/ring_tiler.tcl"
    assert re.search(r"^\.subckt ring_2x3 VSS$", spice, re.M)
    assert len(re.findall(r"^Xg\d+ VSS dt_guard$", spice, re.M)) == len(expected)


@pytest.mark.parametrize("width, height, message", [
    (0, PITCH, "width 0 um must be above zero"),
    (PITCH, -PITCH, "height -0.48 um must be above zero"),
    (PITCH + 0.005, PITCH, "width 0.485 um is off the 0.480 um segment grid"),
    (PITCH, "2x", "height \"2x\" is not a number"),
])
def test_bad_size_is_refused(tmp_path, width, height, message):
    out = tmp_path / "rings"
    result = tiler("ring_bad", width, height, out)
    assert result.returncode == 1
    assert message in result.stderr
    assert not out.exists()


def test_bad_name_is_refused(tmp_path):
    out = tmp_path / "rings"
    result = tiler("1ring", PITCH, PITCH, out)
    assert result.returncode == 1
    assert "must be a letter followed by" in result.stderr
    assert not out.exists()


def test_missing_leaf_is_refused(tmp_path):
    root = copy_tree(tmp_path / "copy")
    out = tmp_path / "rings"
    result = tiler("ring_1x1", PITCH, PITCH, out, root)
    assert result.returncode == 1
    assert "dt_guard.mag is missing" in result.stderr
    assert not out.exists()


def test_garbled_leaf_is_refused(tmp_path):
    root = copy_tree(tmp_path / "copy", CASES / "ring_tiler" / "dt_guard.mag")
    out = tmp_path / "rings"
    result = tiler("ring_1x1", PITCH, PITCH, out, root)
    assert result.returncode == 1
    assert "is not a square segment" in result.stderr
    assert not out.exists()


# ----------------------------------------------------------------------------
# Pair in its ring
# ----------------------------------------------------------------------------

def test_pair_ring_rebuilds_with_ports_on_the_ring(tmp_path):
    root = copy_tree(tmp_path, LEAF)
    shutil.copy(ROOT / "mag" / "dt_pair.mag", root / "mag")
    result = magic("tilers/dt_pair_ring.tcl", root)
    assert result.returncode == 0, result.stderr
    built = root / "mag" / "dt_pair_ring.mag"
    assert built.read_bytes() == (ROOT / "mag" / "dt_pair_ring.mag").read_bytes()
    labels = re.findall(r"^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)\nport (\d+)", built.read_text(), re.M)
    assert [(name, int(index)) for *_, name, index in labels] == \
        [("DC", 1), ("DCB", 2), ("C", 3), ("CB", 4), ("TAIL", 5), ("VSS", 6)]
    top = round(PAIR_RING_HEIGHT / 0.005)
    # the gate pins stop half a metal 2 space inside the top and bottom edges
    inset = round(0.07 / 0.005)
    for layer, x0, y0, x1, y1, name, _ in labels:
        assert layer == ("metal1" if name == "VSS" else "metal2"), name
        if name == "C":
            assert int(y1) == top - inset, name
        elif name == "CB":
            assert int(y0) == inset, name
        else:
            assert min(int(x0), int(y0)) == 0, name
