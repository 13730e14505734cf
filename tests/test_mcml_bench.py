# ============================================================================
# test_mcml_bench.py    dt_mcml bench against sizing and hand figure
# ============================================================================

import csv
import re
import subprocess

import pytest

from conftest import ROOT, CASES, number, hand_delay_ps, typical, in_window

BENCH = ROOT / "benches" / "mcml_char.sp"
SIZING = ROOT / "sizing" / "mcml"
RUN_LOG = ROOT / "build" / "signoff" / "dubtile.sim.mcml" / "spec" / "mcml" / "tt" / "run.log"
POINTS = {"100": "200", "150": "300"}
OTHER_POINT = {"100": "150", "150": "100"}

# k is taken on the schematic node, and the extracted node's junctions and
# wiring are an estimate (table Cdb and 5 fF assumed), 29 and 33 % of the
# node figure. Missing that estimate outright moves the delay by about
# that share.
DELAY_WINDOW = (0.7, 1.3)


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_table(path):
    """Rows of a generated TSV, comment lines skipped."""
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#") and line.strip()]
    rows = list(csv.DictReader(lines, delimiter="\t"))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def bench_figures(text):
    """delay and swing of both points, each printed exactly once."""
    figures = {}
    for point in POINTS:
        for name in (f"delay_{point}_ps", f"swing_{point}_mv"):
            found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
            if len(found) != 1:
                raise ValueError(f"{name} printed {len(found)} times")
            figures[name] = number(found[0], name)
    return figures


def bench_points(text):
    points = dict(re.findall(r"^\.csparam\s+(\w+)\s*=\s*(\S+)", text, re.M))
    return {name: number(value, name) for name, value in points.items()}


# ----------------------------------------------------------------------------
# Reader tests
# ----------------------------------------------------------------------------

def test_figures_read_from_good_log():
    figures = bench_figures((CASES / "bench" / "run_good.log").read_text())
    assert figures == {"delay_100_ps": 127.581, "swing_100_mv": 294.647,
                       "delay_150_ps": 192.228, "swing_150_mv": 282.805}


@pytest.mark.parametrize("case", ["run_missing.log", "run_garbled.log", "run_twice.log", "run_nan.log"])
def test_bad_logs_fail(case):
    with pytest.raises(ValueError):
        bench_figures((CASES / "bench" / case).read_text())


def test_hand_figure_rejects_garbled_row():
    with pytest.raises(ValueError):
        hand_delay_ps({"k": "0.8", "c_node_ff": "n/a", "it_ua": "90"})


def test_hand_figure_by_hand():
    # 0.8 x 0.3 V x 50 fF / 100 uA = 120 ps
    assert hand_delay_ps({"k": "0.8", "c_node_ff": "50", "it_ua": "100"}) == pytest.approx(120.0)


def test_missing_typical_row_fails():
    with pytest.raises(ValueError):
        typical([{"corner": "ss_low_hot", "tau_ps": "200"}], "200")


# ----------------------------------------------------------------------------
# Bench against sizing
# ----------------------------------------------------------------------------

def test_bench_points_are_the_typical_seeds():
    points = bench_points(BENCH.read_text())
    seeds = read_table(SIZING / "seeds.tsv")
    for point, tau in POINTS.items():
        seed = typical(seeds, tau)
        assert points[f"vctrl_{point}"] == pytest.approx(float(seed["vctrl"]), abs=1e-4)
        assert points[f"vbp_{point}"] == pytest.approx(float(seed["vbp"]), abs=1e-4)


@pytest.mark.parametrize("side", [0, 1])
def test_window_limits(side):
    limit = DELAY_WINDOW[side]
    inward = 1e-3 if side == 0 else -1e-3
    assert in_window(100.0 * (limit + inward), 100.0, *DELAY_WINDOW)
    assert not in_window(100.0 * (limit - inward), 100.0, *DELAY_WINDOW)


@pytest.fixture(scope="module")
def bench():
    """One signoff sim of the extracted cell at tt."""
    result = subprocess.run(["signoff", "sim", "signoff/dubtile.toml", "mcml", "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    return bench_figures(RUN_LOG.read_text())


def hand_delays():
    report = read_table(SIZING / "report.tsv")
    return {point: hand_delay_ps(typical(report, tau)) for point, tau in POINTS.items()}


@pytest.mark.parametrize("point", list(POINTS))
def test_extracted_delay_against_hand_figure(bench, point):
    """k V_SW C / I_T with C the sizing's extracted-node estimate."""
    measured, hand = bench[f"delay_{point}_ps"], hand_delays()[point]
    assert in_window(measured, hand, *DELAY_WINDOW), (measured, hand)


@pytest.mark.parametrize("point", list(POINTS))
@pytest.mark.parametrize("case", ["halved", "doubled", "swapped"])
def test_off_delay_fails_against_hand_figure(bench, point, case):
    """Half and twice the delay, and the other seed's delay."""
    delay = bench[f"delay_{point}_ps"]
    value = {"halved": delay / 2, "doubled": 2 * delay,
             "swapped": bench[f"delay_{OTHER_POINT[point]}_ps"]}[case]
    hand = hand_delays()[point]
    assert not in_window(value, hand, *DELAY_WINDOW), (case, value, hand)


def test_rows_follow_the_prediction():
    """Project rows sit at the hand prediction, 15 % either side, to the nearest ps."""
    import tomllib
    with open(ROOT / "signoff" / "dubtile.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    report = read_table(SIZING / "report.tsv")
    for point, tau in POINTS.items():
        hand = hand_delay_ps(typical(report, tau))
        row = rows[f"mcml_delay_{point}"]
        assert abs(row["min"] - 0.85 * hand) <= 1.0, (point, hand)
        assert abs(row["max"] - 1.15 * hand) <= 1.0, (point, hand)
