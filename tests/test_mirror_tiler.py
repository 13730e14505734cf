# ============================================================================
# test_mirror_tiler.py    mirror-array tiler, its strip and dt_mirror_16 bench
# ============================================================================

import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT, CASES, number, magic, in_window, schematic_run

CONFIG = ROOT / "signoff" / "dubtile.toml"
RUN_LOG = ROOT / "build" / "signoff" / "dubtile.sim.mirror16" / "spec" / "mirror16" / "tt" / "run.log"
UNIT_REPORT = ROOT / "sizing" / "leaves" / "mirror.txt"
SWEEP = ["v-sweep", "i(vout)", "v(g)"]
TAIL_DRAIN = 0.6062
HELD = 0.02

# The array holds 16 units at the unit's bias and extraction adds no
# resistance, so the unit's hand figure stands. gds/id rises 13 % from the
# reference drain to the output drain, and the figure takes it at the
# reference.
COPY_WINDOW = (0.8, 1.2)

# At the 2 % point the current falls only about 1.5 % per 100 mV, so output
# conductance a tenth apart in the two model sets moves the point by 13 mV
# (3 %). The window takes three times that.
VOUT_WINDOW = (0.9, 1.1)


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
    for name in ("copy_error_pct", "vin_v", "vout_min_v"):
        match = re.search(rf"^{name} = (\S+)$", text, re.M)
        if not match:
            raise ValueError(f"no {name} in the run log")
        found[name] = number(match.group(1), name)
    return found


def report_figure(text, label):
    found = re.findall(rf"^\s*{label}\s+(\S+)\s+\S+\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{label} given {len(found)} times")
    return number(found[0], label)


def read_sweep(path):
    """Drain voltage and output current, positive into the drain, of a
    wrdata sweep."""
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != SWEEP:
        raise ValueError(f"{path.name}: header is not {' '.join(SWEEP)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path.name}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(SWEEP):
        raise ValueError(f"{path.name}: rows of unequal length or too few rows")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path.name}: a value is not finite or the sweep does not rise")
    return data[:, 0], -data[:, 1]


def lowest_held(voltage, current, start, tolerance):
    """Lowest drain voltage, stepping down from start one sample at a time,
    before the current first leaves tolerance of its value at start."""
    if not voltage[0] <= start <= voltage[-1]:
        raise ValueError(f"{start} V is outside the sweep")
    reference = np.interp(start, voltage, current)
    lowest = None
    for k in np.flatnonzero(voltage <= start)[::-1]:
        if abs(current[k] / reference - 1) > tolerance:
            if lowest is None:
                raise ValueError("the current leaves the band at the first step")
            return float(lowest)
        lowest = voltage[k]
    raise ValueError("the current stays in the band to the end of the sweep")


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
        "copy_error_pct": -1.27097, "vin_v": 0.743678, "vout_min_v": 0.432}


@pytest.mark.parametrize("case", ["run_missing.log", "run_garbled.log"])
def test_bad_logs_fail(case):
    with pytest.raises(ValueError):
        figures((CASES / "mirror_tiler" / case).read_text())


def test_sweep_read_from_good_file():
    voltage, current = read_sweep(CASES / "mirror_tiler" / "sweep_good.txt")
    assert voltage[3] == pytest.approx(0.3)
    assert current[3] == pytest.approx(49.4e-6)


@pytest.mark.parametrize("case", ["sweep_short.txt", "sweep_garbled.txt", "sweep_absent.txt"])
def test_bad_sweeps_fail(case):
    with pytest.raises((ValueError, FileNotFoundError)):
        read_sweep(CASES / "mirror_tiler" / case)


def test_lowest_held_of_good_file():
    # 1.2 % down at 0.3 V, 2.4 % at 0.2 V
    voltage, current = read_sweep(CASES / "mirror_tiler" / "sweep_good.txt")
    assert lowest_held(voltage, current, 0.6, HELD) == pytest.approx(0.3)


@pytest.mark.parametrize("step, held", [(0.019, True), (0.021, False), (-0.019, True), (-0.021, False)])
def test_band_edge_either_way(step, held):
    voltage = np.array([0.0, 0.1, 0.2, 0.3])
    current = np.array([0.5, 1.0 + step, 1.0, 1.0])
    assert lowest_held(voltage, current, 0.3, HELD) == pytest.approx(0.1 if held else 0.2)


def test_first_departure_counts():
    voltage = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    current = np.array([1.0, 1.0, 0.9, 1.0, 1.0])
    assert lowest_held(voltage, current, 0.4, HELD) == pytest.approx(0.3)


@pytest.mark.parametrize("current, start", [([1.0, 1.0, 1.0], 0.2), ([1.0, 1.0, 1.0], 0.3),
                                            ([1.0, 0.5, 1.0], 0.15)])
def test_search_without_an_answer_fails(current, start):
    with pytest.raises(ValueError):
        lowest_held(np.array([0.0, 0.1, 0.2]), np.array(current), start, HELD)


@pytest.mark.parametrize("window", [COPY_WINDOW, VOUT_WINDOW])
@pytest.mark.parametrize("side", [0, 1])
def test_window_limits(window, side):
    limit = window[side]
    inward = 1e-3 if side == 0 else -1e-3
    assert in_window(limit + inward, 1.0, *window)
    assert not in_window(limit - inward, 1.0, *window)


@pytest.fixture(scope="module")
def bench():
    """One signoff sim of the extracted dt_mirror_16 at tt."""
    result = subprocess.run(["signoff", "sim", str(CONFIG.relative_to(ROOT)), "mirror16", "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(RUN_LOG.read_text())


@pytest.fixture(scope="module")
def schematic_vout_min(tmp_path_factory):
    """The 2 % point of one schematic unit copying another, on the kit's
    ngspice models, run here. Against the bench it is one output unit in
    place of 16, the schematic in place of the extraction, other model
    files, a 1 mV step in place of 2 mV and its own search."""
    folder = tmp_path_factory.mktemp("mirror_unit")
    schematic_run(CASES / "mirror_tiler" / "unit_schematic.sp", folder, ["dt_mirror_unit"])
    voltage, current = read_sweep(folder / "sweep.txt")
    return lowest_held(voltage, current, TAIL_DRAIN, HELD)


def test_copy_error_against_unit_hand_figure(bench):
    hand = report_figure(UNIT_REPORT.read_text(), "hand copy error")
    assert in_window(bench["copy_error_pct"], hand, *COPY_WINDOW), (bench["copy_error_pct"], hand)


def test_vout_min_against_schematic(bench, schematic_vout_min):
    assert in_window(bench["vout_min_v"], schematic_vout_min, *VOUT_WINDOW), \
        (bench["vout_min_v"], schematic_vout_min)


@pytest.mark.parametrize("case", ["halved", "doubled", "swapped"])
def test_off_copy_error_fails(bench, case):
    """Half and twice the error, and the error with the two drains swapped."""
    copy = bench["copy_error_pct"]
    value = {"halved": copy / 2, "doubled": 2 * copy, "swapped": -copy}[case]
    hand = report_figure(UNIT_REPORT.read_text(), "hand copy error")
    assert not in_window(value, hand, *COPY_WINDOW), (case, value, hand)


@pytest.mark.parametrize("case", ["halved", "doubled", "swapped"])
def test_off_vout_min_fails(bench, schematic_vout_min, case):
    """Half and twice the figure, and the reference gate voltage read in its place."""
    low = bench["vout_min_v"]
    value = {"halved": low / 2, "doubled": 2 * low, "swapped": bench["vin_v"]}[case]
    assert not in_window(value, schematic_vout_min, *VOUT_WINDOW), (case, value, schematic_vout_min)
