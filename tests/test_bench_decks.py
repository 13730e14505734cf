# ============================================================================
# test_bench_decks.py    bench deck control logic on stand-in cells
# ============================================================================

import math
import os
import pathlib
import re
import subprocess

import pytest

from conftest import ROOT, CASES, SPICE_INIT, number

BENCHES = ROOT / "benches"
CASE = CASES / "bench_decks"
FINISHED = "bench deck finished"
VDD = 1.8

# The kit's combined models, which sign-off also reads
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# A meas not found reports itself on this line; any other error or warning
# means the deck itself went wrong
MESSAGE = re.compile(r"^\s*(error|warning)\b", re.I)
MEAS_FAILURE = re.compile(r"^Error: measure\s")


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_log(path):
    """The text of a run log whose deck ran to its end."""
    if not path.is_file():
        raise ValueError(f"no log at {path}")
    text = path.read_text()
    if not re.search(rf"^{FINISHED}\s*$", text, re.M):
        raise ValueError(f"{path.name} stops before the end of its deck")
    return text


def figures(text, names):
    """Each name's printed value, or None where nothing was printed under
    it. A name printed twice or without a finite number fails."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=(.*)$", text, re.M)
        if len(found) > 1:
            raise ValueError(f"{name} printed {len(found)} times")
        values[name] = number(found[0].strip(), name) if found else None
    return values


def stray(text):
    """Error and warning lines other than a meas not found."""
    return [line for line in text.splitlines()
            if MESSAGE.match(line) and not MEAS_FAILURE.match(line)]


# ----------------------------------------------------------------------------
# Runs of the real decks
# ----------------------------------------------------------------------------

def run_deck(folder, bench, params, kit=False, edit=None, code=0):
    """benches/BENCH_char.sp on its stand-in with params, VDD at 1.8 V, one
    ngspice thread, which must exit with code. edit swaps one line of the
    deck for another."""
    deck = (BENCHES / f"{bench}_char.sp").read_text().replace("$ROOT", str(ROOT))
    if edit:
        old, new = edit
        if deck.count(old) != 1:
            raise ValueError(f"{bench}: {old!r} is not in the deck once")
        deck = deck.replace(old, new)
    lines = deck.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise ValueError(f"{bench}: {len(ends)} .endc lines")
    lines.insert(ends[0], f'echo "{FINISHED}"')

    head = [f".param vdd={VDD}"] + [f".param {name}={value}" for name, value in params.items()]
    if kit:
        if not KIT.exists():
            raise FileNotFoundError(f"no kit models at {KIT}")
        head.insert(0, f".lib {KIT} tt")
    head.append(f".include {CASE / f'{bench}_stand_in.spice'}")

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT + "set numdgt=10\n")
    (folder / "run.sp").write_text("\n".join([lines[0], *head, *lines[1:]]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder),
                                                  OMP_NUM_THREADS="1"))
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    assert result.returncode == code, output[-2000:]
    assert "Compatibility modes selected: hs a" in output, f"ngspice did not read {folder / '.spiceinit'}"
    return read_log(folder / "run.log")


def printed(folder, bench, names, params, **options):
    """Figures of one run, which must show no error but a meas not found."""
    text = run_deck(folder, bench, params, **options)
    assert not stray(text), stray(text)
    return figures(text, names)


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

LINE_FIGURES = [f"{pattern}_{point}_{unit}" for point in (100, 150)
                for pattern, unit in (("delay", "ps"), ("swing", "mv"), ("swing_max", "mv"))]


def test_good_log_read():
    values = figures(read_log(CASE / "run_good.log"), LINE_FIGURES)
    assert values["delay_100_ps"] == 125 and values["swing_100_mv"] == 300
    assert values["swing_max_150_mv"] == 315


def test_figure_not_printed_reads_as_none():
    values = figures(read_log(CASE / "run_stage7.log"), LINE_FIGURES)
    assert values["delay_100_ps"] == 125 and values["swing_100_mv"] is None


@pytest.mark.parametrize("case", ["run_garbled.log", "run_empty.log", "run_twice.log", "run_nan.log"])
def test_bad_figures_fail(case):
    with pytest.raises(ValueError):
        figures(read_log(CASE / case), LINE_FIGURES)


@pytest.mark.parametrize("case", ["run_unfinished.log", "run_absent.log"])
def test_bad_logs_fail(case):
    with pytest.raises(ValueError):
        read_log(CASE / case)


def test_deck_without_control_end_fails(tmp_path):
    with pytest.raises(ValueError):
        run_deck(tmp_path, "pair", {"pair_offset": "3m"}, edit=(".endc", "* no end"))


# ----------------------------------------------------------------------------
# line16: delay, lowest and highest swing of 16 stages
# ----------------------------------------------------------------------------

# Unequal swings with the lowest and highest inside the line, in both orders,
# and a set whose every swing is over 1 V
SCRAMBLED = [round(0.300 + 0.001 * ((7 * stage + 3) % 16), 3) for stage in range(1, 17)]
SWINGS = {
    "scrambled": SCRAMBLED,
    "reversed": SCRAMBLED[::-1],
    "over_1v": [round(1.0 + swing, 3) for swing in SCRAMBLED],
}


def line_params(swings, delay="125p", stuck=0):
    params = {"line_delay": delay, "line_stuck": stuck}
    params.update({f"line_swing{stage}": swing for stage, swing in enumerate(swings, 1)})
    return params


def test_line16_swing_sets_differ():
    for name, swings in SWINGS.items():
        assert len(set(swings)) == 16, name
        assert 0 < swings.index(min(swings)) < 15 and 0 < swings.index(max(swings)) < 15, name
    assert SWINGS["scrambled"].index(min(SCRAMBLED)) != SWINGS["reversed"].index(min(SCRAMBLED))


@pytest.mark.parametrize("case", SWINGS)
def test_line16_lowest_and_highest(tmp_path, case):
    swings = SWINGS[case]
    values = printed(tmp_path, "line16", LINE_FIGURES, line_params(swings))
    for point in (100, 150):
        assert values[f"delay_{point}_ps"] == pytest.approx(125.0, abs=1e-3)
        assert values[f"swing_{point}_mv"] == pytest.approx(min(swings) * 1e3, abs=1e-6)
        assert values[f"swing_max_{point}_mv"] == pytest.approx(max(swings) * 1e3, abs=1e-6)


def test_line16_stage_not_switching(tmp_path):
    """Stage 7 swings in full but never crosses: no swing at either point."""
    values = printed(tmp_path, "line16", LINE_FIGURES, line_params(SCRAMBLED, stuck=7))
    for point in (100, 150):
        assert values[f"delay_{point}_ps"] == pytest.approx(125.0, abs=1e-3)
        assert values[f"swing_{point}_mv"] is None and values[f"swing_max_{point}_mv"] is None


def test_line16_last_stage_not_switching(tmp_path):
    values = printed(tmp_path, "line16", LINE_FIGURES, line_params(SCRAMBLED, stuck=16))
    assert all(value is None for value in values.values()), values


# Stage 16 crosses for the third time at 5.025 ns + 16 x the stage delay, and
# its period must end inside the 10.5 ns run of point 100: 185.94 ps at most
@pytest.mark.parametrize("delay, inside", [("185.8p", True), ("186.1p", False)])
def test_line16_last_period_at_run_end(tmp_path, delay, inside):
    values = printed(tmp_path, "line16", LINE_FIGURES, line_params(SCRAMBLED, delay=delay))
    stage = float(delay[:-1])
    assert values["delay_100_ps"] == pytest.approx(stage, abs=1e-3)
    assert values["delay_150_ps"] == pytest.approx(stage, abs=1e-3)
    assert values["swing_150_mv"] == pytest.approx(min(SCRAMBLED) * 1e3, abs=1e-6)
    if inside:
        assert values["swing_100_mv"] == pytest.approx(min(SCRAMBLED) * 1e3, abs=1e-6)
        assert values["swing_max_100_mv"] == pytest.approx(max(SCRAMBLED) * 1e3, abs=1e-6)
    else:
        assert values["swing_100_mv"] is None and values["swing_max_100_mv"] is None


# ----------------------------------------------------------------------------
# mirror16: copy error and lowest output voltage
# ----------------------------------------------------------------------------

MIRROR16_FIGURES = ["copy_error_pct", "vin_v", "vout_min_v"]


def mirror16_params(knee, step, gain=1.0, broken=0):
    return {"mirror_gain": gain, "mirror_knee": knee, "mirror_step": step, "mirror_broken": broken}


# The sweep runs from 0.606 V down to 0 V in 2 mV steps; the figure is the
# last point before the current moves by more than 2 %.  The rows move it by
# 2.1 and 1.9 % either way below 0.301 V, not at all, below the last point
# and below the first
@pytest.mark.parametrize("knee, step, expected", [
    (0.301, 0.021, 0.302),
    (0.301, -0.021, 0.302),
    (0.301, 0.019, None),
    (0.301, -0.019, None),
    (0.301, 0.0, None),
    (0.001, 0.021, 0.002),
    (0.6061, 0.021, None),
])
def test_mirror16_departure(tmp_path, knee, step, expected):
    values = printed(tmp_path, "mirror16", MIRROR16_FIGURES, mirror16_params(knee, step, gain=1.03))
    assert values["copy_error_pct"] == pytest.approx(3.0, abs=1e-6)
    assert values["vin_v"] == pytest.approx(0.75, abs=1e-9)
    if expected is None:
        assert values["vout_min_v"] is None
    else:
        assert values["vout_min_v"] == pytest.approx(expected, abs=1e-9)


def test_mirror16_without_operating_point(tmp_path):
    text = run_deck(tmp_path, "mirror16", mirror16_params(0.301, 0.021, broken=1), code=1)
    assert "operating point could not be simulated" in text
    assert all(value is None for value in figures(text, MIRROR16_FIGURES).values())


# ----------------------------------------------------------------------------
# mcml: stage delay and swing of a six-stage chain
# ----------------------------------------------------------------------------

MCML_FIGURES = ["delay_100_ps", "swing_100_mv", "delay_150_ps", "swing_150_mv"]
MCML = {"mcml_rc": "180p", "mcml_stuck": 0}

# A stage delay near RC ln 2, and a swing of 0.3 V
MCML_DELAY = 180 * math.log(2)


def test_mcml_chain(tmp_path):
    values = printed(tmp_path, "mcml", MCML_FIGURES, MCML)
    for point in (100, 150):
        assert values[f"delay_{point}_ps"] == pytest.approx(MCML_DELAY, rel=0.01)
        assert values[f"swing_{point}_mv"] == pytest.approx(300.0, abs=0.1)


def test_mcml_chain_not_switching(tmp_path):
    values = printed(tmp_path, "mcml", MCML_FIGURES, dict(MCML, mcml_stuck=1))
    for point in (100, 150):
        assert values[f"delay_{point}_ps"] is None
        assert values[f"swing_{point}_mv"] == 0


def test_mcml_run_short_of_swing_window(tmp_path):
    """A run that stops 1 ps before the end of the 5 to 7.5 ns window."""
    values = printed(tmp_path, "mcml", MCML_FIGURES, MCML, edit=("tran 1p 7.5n 0 5p", "tran 1p 7.499n 0 5p"))
    for point in (100, 150):
        assert values[f"delay_{point}_ps"] == pytest.approx(MCML_DELAY, rel=0.01)
        assert values[f"swing_{point}_mv"] is None


# ----------------------------------------------------------------------------
# pair: offset inside the +-50 mV sweep
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset, expected", [
    ("3m", 3.0), ("-49.9m", -49.9), ("49.9m", 49.9), ("50.1m", None), ("-50.1m", None),
])
def test_pair_offset(tmp_path, offset, expected):
    values = printed(tmp_path, "pair", ["vos_mv"], {"pair_offset": offset})
    if expected is None:
        assert values["vos_mv"] is None
    else:
        assert values["vos_mv"] == pytest.approx(expected, abs=1e-3)


# ----------------------------------------------------------------------------
# mirror: copy error of one unit
# ----------------------------------------------------------------------------

MIRROR_FIGURES = ["copy_error_pct", "vgs_ref_v"]


@pytest.mark.parametrize("slope", [0.1, -0.1])
def test_mirror_copy_error(tmp_path, slope):
    values = printed(tmp_path, "mirror", MIRROR_FIGURES, {"mirror_lambda": slope, "mirror_broken": 0})
    assert values["copy_error_pct"] == pytest.approx(slope * (0.6062 - 0.7) * 100, abs=1e-6)
    assert values["vgs_ref_v"] == pytest.approx(0.7, abs=1e-9)


def test_mirror_without_operating_point(tmp_path):
    text = run_deck(tmp_path, "mirror", {"mirror_lambda": 0.1, "mirror_broken": 1}, code=1)
    assert "operating point could not be simulated" in text
    assert all(value is None for value in figures(text, MIRROR_FIGURES).values())


# ----------------------------------------------------------------------------
# restore: T levels and delays at 1.3 and 1.8 V
# ----------------------------------------------------------------------------

RESTORE_FIGURES = [f"t_{name}_{tag}_{unit}" for tag in ("1v3", "1v8")
                   for name, unit in (("low", "v"), ("high", "v"), ("rise", "ps"), ("fall", "ps"))]


RESTORE = {"restore_rc": "200p", "restore_stuck": 0}
RESTORE_DELAY = 200 * math.log(2)


def test_restore_levels_and_delays(tmp_path):
    values = printed(tmp_path, "restore", RESTORE_FIGURES, RESTORE, kit=True)
    for tag, supply in (("1v3", 1.3), ("1v8", 1.8)):
        assert values[f"t_low_{tag}_v"] == pytest.approx(0.0, abs=1e-9)
        assert values[f"t_high_{tag}_v"] == pytest.approx(supply, abs=1e-9)
        assert values[f"t_rise_{tag}_ps"] == pytest.approx(RESTORE_DELAY, rel=0.01)
        assert values[f"t_fall_{tag}_ps"] == pytest.approx(RESTORE_DELAY, rel=0.01)


def test_restore_output_not_switching(tmp_path):
    values = printed(tmp_path, "restore", RESTORE_FIGURES, dict(RESTORE, restore_stuck=1), kit=True)
    for tag, supply in (("1v3", 1.3), ("1v8", 1.8)):
        assert values[f"t_low_{tag}_v"] == pytest.approx(0.4 * supply, abs=1e-9)
        assert values[f"t_high_{tag}_v"] == pytest.approx(0.4 * supply, abs=1e-9)
        assert values[f"t_rise_{tag}_ps"] is None and values[f"t_fall_{tag}_ps"] is None


# The low level is read at 7.69 ns
@pytest.mark.parametrize("stop, inside", [("7.70n", True), ("7.68n", False)])
def test_restore_run_end_at_low_level(tmp_path, stop, inside):
    values = printed(tmp_path, "restore", RESTORE_FIGURES, RESTORE, kit=True,
                     edit=("tran 1p 7.8n 0 2p", f"tran 1p {stop} 0 2p"))
    for tag in ("1v3", "1v8"):
        assert values[f"t_high_{tag}_v"] is not None and values[f"t_rise_{tag}_ps"] is not None
        assert (values[f"t_low_{tag}_v"] is not None) == inside


# ----------------------------------------------------------------------------
# edge: levels and timing of both gates
# ----------------------------------------------------------------------------

EDGES = ["c_rise", "c_fall", "cb_fall", "cb_rise"]
LEVELS = {"c00_v": 0.0, "c10_v": VDD, "c11_v": 0.0, "c01_v": 0.0,
          "cb00_v": VDD, "cb10_v": 0.49, "cb11_v": VDD, "cb01_v": VDD}
TIMING = [f"{edge}_{kind}" for kind in ("ps", "slew_ps", "rate_v_per_ns") for edge in EDGES]


# Each stand-in output is a near step through 1 kohm into 30 fF: RC ln 2 to
# the middle, RC ln 9 from 10 to 90 %, and at most its swing over RC in V/ns
def test_edge_levels_and_timing(tmp_path):
    values = printed(tmp_path, "edge", [*LEVELS, *TIMING], {"edge_stuck": 0})
    for name, level in LEVELS.items():
        assert values[name] == pytest.approx(level, abs=1e-6), name
    for edge in EDGES:
        assert values[f"{edge}_ps"] == pytest.approx(30 * math.log(2), rel=0.02), edge
        assert values[f"{edge}_slew_ps"] == pytest.approx(30 * math.log(9), rel=0.02), edge
        assert 0 < values[f"{edge}_rate_v_per_ns"] <= VDD / 30e-3, edge


def test_edge_output_not_switching(tmp_path):
    values = printed(tmp_path, "edge", [*LEVELS, *TIMING], {"edge_stuck": 1})
    for name in ["c00_v", "c10_v", "c11_v", "c01_v"]:
        assert values[name] == pytest.approx(0.0, abs=1e-9), name
    assert values["cb10_v"] == pytest.approx(0.49, abs=1e-6)
    assert all(values[name] is None for name in TIMING)


# The last level is read at 4.95 ns, and the timing rests on every level
@pytest.mark.parametrize("stop, inside", [("4.96n", True), ("4.94n", False)])
def test_edge_run_end_at_last_level(tmp_path, stop, inside):
    values = printed(tmp_path, "edge", [*LEVELS, *TIMING], {"edge_stuck": 0},
                     edit=("tran 1p 5n", f"tran 1p {stop}"))
    assert all((value is not None) == inside for value in values.values()), values


# ----------------------------------------------------------------------------
# combiner
# ----------------------------------------------------------------------------

def test_combiner_steering_printed_when_both_ops_solve(tmp_path):
    values = printed(tmp_path, "combiner", ["steer_eta"], {"taps_broken": 0})
    assert values["steer_eta"] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("broken", [1, 2])
def test_combiner_steering_missing_when_an_op_fails(tmp_path, broken):
    text = run_deck(tmp_path, "combiner", {"taps_broken": broken}, code=1)
    assert figures(text, ["steer_eta"]) == {"steer_eta": None}
