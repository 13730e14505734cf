# ============================================================================
# test_mirror_tiler.py    mirror-array tiler, its strip and dt_mirror_16 bench
# ============================================================================

import re
import shutil
import subprocess

import pytest

from conftest import ROOT, CASES, tcl, number, magic

CONFIG = ROOT / "signoff" / "dubtile.toml"
RUN_LOG = ROOT / "build" / "signoff" / "dubtile.sim.mirror16" / "spec" / "mirror16" / "tt" / "run.log"
UNIT_COPY_ERROR = -1.27


# ----------------------------------------------------------------------------
# Runners
# ----------------------------------------------------------------------------

def tiler(size, folder, root=ROOT):
    return magic("tilers/dt_mirror_N.tcl", root, {"MIRROR": f"{size} {folder}"})


def project_copy(folder, leaves=("dt_mirror_unit", "dt_guard")):
    shutil.copytree(ROOT / "layout", folder / "layout")
    (folder / "mag").mkdir()
    for leaf in leaves:
        shutil.copy(ROOT / "mag" / f"{leaf}.mag", folder / "mag")
    return folder


def figures(text):
    found = {}
    for name in ("copy_error_pct", "vout_min_v"):
        match = re.search(rf"^{name} = (\S+)$", text, re.M)
        if not match:
            raise ValueError(f"no {name} in the run log")
        found[name] = number(match.group(1), name)
    return found


# ----------------------------------------------------------------------------
# Tiler
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("size", [1, 16])
def test_sizes_at_the_limits_are_built(tmp_path, size):
    result = tiler(size, tmp_path)
    assert result.returncode == 0, result.stderr
    spice = (tmp_path / f"dt_mirror_{size}.spice").read_text()
    assert "generator  layout/tilers/mirror_tiler.tcl" in spice.splitlines()[1]
    assert re.search(rf"^\.subckt dt_mirror_{size} OUT IN VSS$", spice, re.M)
    assert len(re.findall(r"^Xout\d+ OUT IN VSS dt_mirror_unit$", spice, re.M)) == size
    assert len(re.findall(r"^Xref IN IN VSS dt_mirror_unit$", spice, re.M)) == 1
    assert len(re.findall(r"^Xdummy\d VSS VSS VSS dt_mirror_unit$", spice, re.M)) == 2
    assert "m=" not in spice
    layout = (tmp_path / f"dt_mirror_{size}.mag").read_text()
    assert len(re.findall(r"^use dt_mirror_unit ", layout, re.M)) == size + 3
    for port in ("OUT", "IN", "VSS"):
        assert re.search(rf"^rlabel metal2 .* {port}$", layout, re.M), port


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
    root = project_copy(tmp_path / "project", leaves=("dt_guard",))
    folder = tmp_path / "out"
    result = tiler(4, folder, root)
    assert result.returncode == 1
    assert "dt_mirror_unit.mag is missing" in result.stderr, result.stderr
    assert not folder.exists()


def test_missing_size_stops_the_strip(tmp_path):
    root = project_copy(tmp_path / "project")
    for size in (1, 2):
        assert tiler(size, root / "build" / "mirrors", root).returncode == 0
    result = magic("tilers/dt_mirror_N_strip.tcl", root, {"DT_SIZES": "1 2 3"})
    assert result.returncode == 1
    assert "dt_mirror_3.mag is missing" in result.stderr, result.stderr
    assert not (root / "build" / "strips").exists()


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def test_figures_read_from_good_log():
    assert figures((CASES / "mirror_tiler" / "run_good.log").read_text()) == {
        "copy_error_pct": -1.27097, "vout_min_v": 0.432}


@pytest.mark.parametrize("case", ["run_missing.log", "run_garbled.log"])
def test_bad_logs_fail(case):
    with pytest.raises(ValueError):
        figures((CASES / "mirror_tiler" / case).read_text())


def unit_vdsat():
    result = tcl("source sizing/combiner.tcl\n"
                 "puts [dict get [combiner::mirror_point tt {w 1.65 l 1.2 fingers 4} 50e-6 0.6062] vdsat]\n")
    assert result.returncode == 0, result.stderr
    return number(result.stdout.split()[-1], "vdsat")


def test_bench_against_unit_figures():
    """One signoff sim of the extracted dt_mirror_16 at tt."""
    result = subprocess.run(["signoff", "sim", str(CONFIG.relative_to(ROOT)), "mirror16", "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(RUN_LOG.read_text())
    copy = found["copy_error_pct"]
    assert copy * UNIT_COPY_ERROR > 0, copy
    assert 0.5 <= copy / UNIT_COPY_ERROR <= 2, copy
    vdsat = unit_vdsat()
    assert 0.5 <= found["vout_min_v"] / vdsat <= 2, (found["vout_min_v"], vdsat)
