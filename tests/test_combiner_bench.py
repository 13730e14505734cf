# ============================================================================
# test_combiner_bench.py    combiner deck against its sources and by hand
# ============================================================================

import functools
import os
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from conftest import ROOT, number, printed_once

sys.path.insert(0, str(ROOT / "checks"))
import pulse_model  # noqa: E402
import slots  # noqa: E402

DECK = ROOT / "benches" / "combiner_char.sp"
TAPS = ROOT / "netlist" / "dt_taps_7.spice"
WEIGHTS = slots.read_weights(ROOT / "sizing" / "taps" / "weights.tsv")
ITAP_MAX = 41e-6
RATIO = 16
RLOAD = 100.0
VDD = 1.5
EDGES = ["c_rise", "c_fall", "cb_fall", "cb_rise"]

# Sign-off leaves the deck it ran and its waveforms in the run folder. The
# hand check runs on the project's configuration; DT_COMBINER_CONFIG names
# another one (with DT_COMBINER_SCHEMATIC=1 for one without a dt_taps_7
# layout).
EDGE_RUN = ROOT / "build" / "signoff" / "dubtile.sim.edge" / "spec" / "edge" / "tt"
CONFIG = ROOT / os.environ.get("DT_COMBINER_CONFIG", "signoff/dubtile.toml")
SCHEMATIC = os.environ.get("DT_COMBINER_SCHEMATIC") == "1"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def config_name(path):
    return tomllib.loads(path.read_text()).get("name", path.stem)


def listed(path):
    benches = tomllib.loads(path.read_text()).get("bench", [])
    return any(bench.get("name") == "combiner" for bench in benches)


def sim(config, bench, schematic=False):
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", "tt"]
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1200)
    # Exit 0 only when every run finished and every row of the bench is met
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]


@functools.cache
def edge_rates():
    """Steepest slopes (V/ns) and delays (ps) of the extracted edge bench at
    tt, run here when missing."""
    names = [f"{edge}_rate_v_per_ns" for edge in EDGES] + [f"{edge}_ps" for edge in EDGES]
    log = EDGE_RUN / "run.log"
    if not log.exists() or "c_rise_rate_v_per_ns" not in log.read_text():
        sim(ROOT / "signoff" / "dubtile.toml", "edge")
    return printed_once(log.read_text(), names)


@functools.cache
def combiner_run():
    """The combiner run at tt, made here once when it is missing; a run that
    fails is a failed test."""
    folder = ROOT / "build" / "signoff" / f"{config_name(CONFIG)}.sim.combiner" / "spec" / "combiner" / "tt"
    files = ["run.log", "post.log"] + [f"combiner_{setting}_{width}.txt"
                                       for setting in slots.SETTINGS for width in slots.WIDTHS]
    if not all((folder / name).exists() for name in files):
        assert listed(CONFIG), f"{CONFIG.relative_to(ROOT)} has no combiner bench"
        sim(CONFIG, "combiner", SCHEMATIC)
    assert all((folder / name).exists() for name in files), f"no complete combiner run in {folder}"
    return folder


@functools.cache
def model_weights(setting):
    return pulse_model.tap_weights(pulse_model.TARGETS[setting])["weights"]


# ----------------------------------------------------------------------------
# The deck's own numbers, as ngspice evaluates them
# ----------------------------------------------------------------------------

def deck_lines(kinds):
    """Lines of the deck whose first word is in kinds, with their
    continuation lines."""
    lines, keep = [], False
    for line in DECK.read_text().splitlines():
        if line.startswith("+"):
            if keep:
                lines.append(line)
            continue
        words = line.split()
        keep = bool(words) and words[0].lower() in kinds
        if keep:
            lines.append(line)
    return lines


@functools.cache
def evaluated(vdd=1.5):
    """Tap currents of both settings and the four ramps, from the deck's
    parameters and tap sources alone, each source into 1 ohm."""
    sources = [line for line in DECK.read_text().splitlines() if re.match(r"I[1-7]\s", line)]
    assert len(sources) == slots.COUNT, sources
    probes = [f".csparam probe_{edge} = {{{edge}}}" for edge in EDGES]
    probes += [f".csparam probe_{edge}_delay = {{{edge}_delay}}" for edge in EDGES]
    control = [".control", "op", "print " + " ".join(f"v(i{n})" for n in range(1, 8))]
    control += [f'echo "{edge} = $&probe_{edge}"' for edge in EDGES]
    control += [f'echo "{edge}_delay = $&probe_{edge}_delay"' for edge in EDGES]
    control += ["alterparam gauss5 = 1", "reset", "op", "print " + " ".join(f"v(i{n})" for n in range(1, 8)),
                ".endc", ".end"]
    text = "\n".join(["tap currents and ramps of the combiner deck", f".param vdd = {vdd}",
                      *deck_lines({".param", ".func", ".csparam"}), *probes, f"VDD vdd 0 {vdd}", *sources,
                      *[f"RP{n} i{n} 0 1" for n in range(1, 8)], *control]) + "\n"
    result = subprocess.run(["ngspice", "-b"], input=text, capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    currents = re.findall(r"^v\(i([1-7])\)\s*=\s*(\S+)", result.stdout, re.M)
    assert len(currents) == 2 * slots.COUNT, result.stdout
    taps = {"monocycle": [number(value, "current") for _, value in currents[:7]],
            "gauss5": [number(value, "current") for _, value in currents[7:]]}
    ramps = printed_once(result.stdout, EDGES + [f"{edge}_delay" for edge in EDGES])
    return taps, ramps


@pytest.mark.parametrize("setting", sorted(slots.SETTINGS))
def test_tap_currents_follow_the_weight_table(setting):
    taps, _ = evaluated()
    expected = ITAP_MAX * WEIGHTS[setting]
    assert np.allclose(taps[setting], expected, rtol=0, atol=1e-12), (taps[setting], expected)


def test_itap_max_is_the_sizing_figure():
    text = (ROOT / "doc" / "sizing.rst").read_text()
    found = re.search(r"I_TAP_MAX is (\d+) uA", text)
    assert found and float(found.group(1)) * 1e-6 == ITAP_MAX
    assert re.search(r"^\.param\s+itap_max\s*=\s*41u\s*$", DECK.read_text(), re.M)


def test_tap_sources_feed_the_tap_pins():
    """Every port of dt_taps_7 reaches the deck's net of the same name."""
    found = re.search(r"^\.subckt\s+dt_taps_7\s+(.*?)$((?:\n\+.*$)*)", TAPS.read_text(), re.M)
    assert found, f"no dt_taps_7 in {TAPS}"
    ports = (found.group(1) + found.group(2).replace("\n+", " ")).split()
    instance = [line.split() for line in DECK.read_text().splitlines() if line.startswith("XT ")]
    assert len(instance) == 1 and instance[0][-1] == "dt_taps_7"
    assert [net.upper() for net in instance[0][1:-1]] == ports
    for n in range(1, slots.COUNT + 1):
        assert re.search(rf"^I{n}\s+vdd\s+i{n}\s+dc\s", DECK.read_text(), re.M), n


@pytest.mark.parametrize("edge", EDGES)
def test_ramps_follow_the_edge_bench(edge):
    """Each linear ramp spans the 1.05 V gate swing at the edge's own
    steepest slope, within 2 %."""
    _, ramps = evaluated()
    rate = edge_rates()[f"{edge}_rate_v_per_ns"]
    assert (1.5 - 0.45) / (ramps[edge] * 1e9) == pytest.approx(rate, rel=0.02), (edge, ramps[edge], rate)


@pytest.mark.parametrize("edge", EDGES)
def test_delays_follow_the_edge_bench(edge):
    """Each ramp sits its gate's delay after its input edge, within 2 %."""
    _, ramps = evaluated()
    delay = edge_rates()[f"{edge}_ps"]
    assert ramps[f"{edge}_delay"] * 1e12 == pytest.approx(delay, rel=0.02), (edge, delay)


# ----------------------------------------------------------------------------
# Combiner run
# ----------------------------------------------------------------------------

def run_figures():
    folder = combiner_run()
    names = list(slots.bench_figures(folder, WEIGHTS, VDD))
    return (printed_once((folder / "run.log").read_text(), ["steer_eta"])["steer_eta"],
            printed_once((folder / "post.log").read_text(), names))


def steepest(time, values, start, stop):
    """Largest rise and fall rates of values between start and stop, in V/ns."""
    inside = (time >= start) & (time <= stop)
    slope = np.diff(values[inside]) / np.diff(time[inside]) * 1e-9
    assert slope.size, "no samples in the window"
    return slope.max(), -slope.min()


def test_run_edges_follow_the_edge_bench():
    """Pulse 4 of the 300 ps fifth derivative, where every edge is whole."""
    wave = slots.read_waveform(combiner_run() / "combiner_gauss5_300.txt", VDD)
    time = wave["time"]
    c_rise, c_fall = steepest(time, wave["v(c4)"], 1.5e-9, 2.4e-9)
    cb_rise, cb_fall = steepest(time, wave["v(cb4)"], 1.5e-9, 2.4e-9)
    measured = {"c_rise": c_rise, "c_fall": c_fall, "cb_fall": cb_fall, "cb_rise": cb_rise}
    rates = edge_rates()
    for edge in EDGES:
        assert measured[edge] == pytest.approx(rates[f"{edge}_rate_v_per_ns"], rel=0.1), edge


def test_post_figures_are_the_measurement():
    folder = combiner_run()
    _, figures = run_figures()
    expected = slots.bench_figures(folder, WEIGHTS, VDD)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=1e-6), name


@pytest.mark.parametrize("width", slots.WIDTHS)
def test_vpp_against_steering_by_hand(width):
    """2 eta I 100 ohm, with eta from the pair-4 operating points."""
    eta, figures = run_figures()
    hand_mv = 2 * eta * RATIO * ITAP_MAX * RLOAD * 1e3
    assert figures[f"mono_vpp_{width}_mv"] == pytest.approx(hand_mv, rel=0.1), (width, hand_mv)


@pytest.mark.parametrize("setting", sorted(slots.SETTINGS))
@pytest.mark.parametrize("width", slots.WIDTHS)
def test_weights_against_pulse_model(setting, width):
    """Within 0.1 of the numpy model, with its sign where g(n) >= 0.01."""
    _, figures = run_figures()
    prefix = slots.SETTINGS[setting]
    model = model_weights(setting)
    measured = np.array([figures[f"{prefix}_g{n}_{width}"] for n in range(1, slots.COUNT + 1)])
    misses = [n for n in range(1, slots.COUNT + 1) if abs(measured[n - 1] - model[n - 1]) > 0.1
              or (model[n - 1] >= 0.01 and measured[n - 1] <= 0)]
    assert not misses, (setting, width, measured.round(3), model.round(3))
