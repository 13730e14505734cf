# ============================================================================
# test_line_bench.py    dt_line_16 bench against sizing and a 1 ps step
# ============================================================================

import csv
import os
import re
import shutil
import subprocess
import time

import pytest

from conftest import ROOT, CASES, number, hand_delay_ps, typical

BENCH = ROOT / "benches" / "line16_char.sp"
SIZING = ROOT / "sizing" / "mcml"
POINTS = {"100": "200", "150": "300"}
FIGURES = ["delay_{}_ps", "swing_{}_mv", "swing_max_{}_mv"]

# Sign-off leaves the deck it ran, with the extracted cells beside it
RUN = ROOT / "build" / "signoff" / "dubtile.sim.line16" / "spec" / "line16" / "tt"


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_table(path):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#") and line.strip()]
    rows = list(csv.DictReader(lines, delimiter="\t"))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def bench_figures(text):
    """Every figure of both points, each printed exactly once."""
    figures = {}
    for point in POINTS:
        for pattern in FIGURES:
            name = pattern.format(point)
            found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
            if len(found) != 1:
                raise ValueError(f"{name} printed {len(found)} times")
            figures[name] = number(found[0], name)
    return figures


def bench_points(text):
    points = dict(re.findall(r"^\.csparam\s+(\w+)\s*=\s*(\S+)", text, re.M))
    return {name: value for name, value in points.items()}


def signed_off_run():
    """The line16 run of signoff sim at tt, made here once when it is missing;
    a run that fails is a failed test, never a skip."""
    if not ((RUN / "run.log").exists() and (RUN / "run.sp").exists()):
        result = subprocess.run(["signoff", "sim", "signoff/dubtile.toml", "line16", "--corner", "tt"],
                                cwd=ROOT, capture_output=True, text=True, timeout=1200)
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert (RUN / "run.log").exists() and (RUN / "run.sp").exists(), f"no line16 run in {RUN}"
    return RUN


# ----------------------------------------------------------------------------
# Reader tests
# ----------------------------------------------------------------------------

def test_figures_read_from_good_log():
    figures = bench_figures((CASES / "line_tiler" / "bench_good.log").read_text())
    assert figures["delay_100_ps"] == 124.926 and figures["swing_max_150_mv"] == 295.259


@pytest.mark.parametrize("case", ["bench_missing.log", "bench_garbled.log"])
def test_bad_logs_fail(case):
    with pytest.raises(ValueError):
        bench_figures((CASES / "line_tiler" / case).read_text())


def test_hand_figure_by_hand():
    # 0.8 x 0.3 V x 50 fF / 100 uA = 120 ps
    assert hand_delay_ps({"k": "0.8", "c_node_ff": "50", "it_ua": "100"}) == pytest.approx(120.0)


def test_hand_figure_rejects_garbled_row():
    with pytest.raises(ValueError):
        hand_delay_ps({"k": "0.8", "c_node_ff": "n/a", "it_ua": "90"})


# ----------------------------------------------------------------------------
# Bench against sizing
# ----------------------------------------------------------------------------

def test_bench_points_are_the_typical_seeds():
    points = bench_points(BENCH.read_text())
    seeds = read_table(SIZING / "seeds.tsv")
    for point, tau in POINTS.items():
        seed = typical(seeds, tau)
        assert float(points[f"vctrl_{point}"]) == pytest.approx(float(seed["vctrl"]), abs=1e-4)
        assert float(points[f"vbp_{point}"]) == pytest.approx(float(seed["vbp"]), abs=1e-4)
    assert points["step"] == "5p"


def test_stage_delay_against_hand_figure():
    """Within 30 %, which a factor of 2 either way cannot meet."""
    figures = bench_figures((signed_off_run() / "run.log").read_text())
    report = read_table(SIZING / "report.tsv")
    for point, tau in POINTS.items():
        hand = hand_delay_ps(typical(report, tau))
        assert figures[f"delay_{point}_ps"] / hand == pytest.approx(1.0, abs=0.3), (point, hand)


def test_one_picosecond_step_agrees(tmp_path):
    """The same deck at a 1 ps maximum step, within 0.5 ps a stage (R24)."""
    folder = signed_off_run()
    coarse = bench_figures((folder / "run.log").read_text())
    for path in folder.iterdir():
        if path.is_file() and path.suffix in (".sp", ".spice"):
            shutil.copy(path, tmp_path)
    deck = tmp_path / "run.sp"
    text, count = re.subn(r"^\.csparam\s+step\s*=\s*5p\s*$", ".csparam step = 1p", deck.read_text(), flags=re.M)
    assert count == 1, "the deck has no 5 ps step to change"
    deck.write_text(text)
    # The start-up file that signoff sim wrote sets one thread and the kit's
    # compatibility mode, so the run differs from its own only in the step
    init = folder.parents[2] / "spice"
    assert (init / ".spiceinit").exists(), f"{init}/.spiceinit is missing"
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=1800, env=dict(os.environ, SPICE_USERINIT_DIR=str(init),
                                                   OMP_NUM_THREADS="1"))
    print(f"1 ps run: {time.monotonic() - started:.1f} s")
    assert result.returncode == 0, result.stderr[-2000:]
    assert "Compatibility modes selected: hs a" in result.stdout + result.stderr
    fine = bench_figures(result.stdout)
    print(f"1 ps run: {fine}")
    for point in POINTS:
        name = f"delay_{point}_ps"
        assert abs(fine[name] - coarse[name]) <= 0.5, (name, fine[name], coarse[name])
