# ============================================================================
# test_slots.py    slot-centre measurement on built waveforms
# ============================================================================

import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, CASES

sys.path.insert(0, str(ROOT / "checks"))
import slots  # noqa: E402

SLOT_CASES = CASES / "slots"
POST = ROOT / "benches" / "combiner_post.py"
WEIGHTS = slots.read_weights(ROOT / "sizing" / "taps" / "weights.tsv")

VDD = 1.5
LOW = 0.45
START = 0.5e-9
STEP = 1e-12
GATE_EDGE = 60e-12
OUTPUT_EDGE = 40e-12
SPIKE_SIGMA = 8e-12
AMPLITUDE = 0.065
CM = 0.99
OTHER = {200: 300, 300: 200}


# ----------------------------------------------------------------------------
# Built waveforms
# ----------------------------------------------------------------------------

def ramp(time, at, width):
    """0 before at - width/2, 1 after at + width/2, linear between."""
    return np.clip((time - at) / width + 0.5, 0.0, 1.0)


def crossing(n, tau):
    return START + n * tau


def train(weights, tau_ps=200, amplitude=AMPLITUDE, signs=None, spikes=(), flat=None, starts=None, ends=None):
    """One train of seven slots: gate pulses crossing at n tau and (n + 1)
    tau, and Vd = sum of (-1)^n amplitude g(n) over slot n. Gaussian spikes
    of (time, height) and flat, a function of time, are added to Vd. starts
    and ends move the crossings of pulse n to other multiples of tau, and
    leave Vd as it was."""
    tau = tau_ps * 1e-12
    count = int(round((START + 11 * tau) / STEP)) + 1
    time = np.arange(count) * STEP
    wave = {"time": time}
    vd = np.zeros_like(time)
    signs = signs or [1] * slots.COUNT
    starts, ends = starts or {}, ends or {}
    for n in range(1, slots.COUNT + 1):
        first, last = crossing(starts.get(n, n), tau), crossing(ends.get(n, n + 1), tau)
        pulse = ramp(time, first, GATE_EDGE) - ramp(time, last, GATE_EDGE)
        wave[f"v(c{n})"] = LOW + (VDD - LOW) * pulse
        wave[f"v(cb{n})"] = VDD - (VDD - LOW) * pulse
        box = ramp(time, crossing(n, tau), OUTPUT_EDGE) - ramp(time, crossing(n + 1, tau), OUTPUT_EDGE)
        vd += signs[n - 1] * (-1) ** n * amplitude * weights[n - 1] * box
    for at, height in spikes:
        vd += height * np.exp(-0.5 * ((time - at) / SPIKE_SIGMA) ** 2)
    if flat is not None:
        vd += flat(time)
    wave["v(outp)"] = CM + vd / 2
    wave["v(outn)"] = CM - vd / 2
    return wave


def write(path, wave):
    """The wrdata layout: a header of vector names, then one row a sample."""
    table = np.column_stack([wave[name] for name in slots.COLUMNS])
    lines = [" " + "  ".join(slots.COLUMNS)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def bench_folder(folder, changes=None):
    """The four runs of the combiner bench; changes maps (setting, width) to
    keyword arguments of train, with weights taken from the table unless given."""
    changes = changes or {}
    folder.mkdir(parents=True, exist_ok=True)
    for setting in slots.SETTINGS:
        for width in slots.WIDTHS:
            options = dict(changes.get((setting, width), {}))
            weights = options.pop("weights", WEIGHTS[setting])
            write(folder / f"combiner_{setting}_{width}.txt", train(weights, width, **options))
    return folder


def scaled(setting, tap, factor):
    weights = WEIGHTS[setting].copy()
    weights[tap - 1] *= factor
    return weights


def run_post(folder, script=POST, vdd=str(VDD)):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(script)], cwd=ROOT, capture_output=True, text=True,
                          env=environment, timeout=120)


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


# ----------------------------------------------------------------------------
# Tap-weight table
# ----------------------------------------------------------------------------

def test_weights_table_read():
    assert WEIGHTS["gauss5"][2] == 0.4181
    assert list(WEIGHTS["monocycle"][3:5]) == [1.0, 1.0]


def test_missing_weights_row_fails():
    with pytest.raises(slots.SlotError, match="gauss5 tap 6"):
        slots.read_weights(SLOT_CASES / "weights_missing.tsv")


def test_absent_weights_table_fails(tmp_path):
    with pytest.raises(slots.SlotError, match="cannot read"):
        slots.read_weights(tmp_path / "weights.tsv")


# ----------------------------------------------------------------------------
# One clean run
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("width", slots.WIDTHS)
def test_slots_at_the_crossings(width):
    bounds = slots.slots(train(WEIGHTS["gauss5"], width))
    expected = [(crossing(n, width * 1e-12), crossing(n + 1, width * 1e-12)) for n in range(1, 8)]
    assert np.allclose(bounds, expected, atol=0.01e-12)


def test_clean_monocycle_measures_exactly():
    result = slots.measure(train(WEIGHTS["monocycle"]), WEIGHTS["monocycle"], True)
    assert np.allclose(result["g_meas"], WEIGHTS["monocycle"], atol=1e-9)
    assert result["error_pct"] < 1e-6
    assert result["sign_errors"] == 0
    assert result["vpp"] == pytest.approx(2 * AMPLITUDE, rel=1e-9)
    assert result["spur_pct"] == pytest.approx(100 * 0.0001 / 2, rel=1e-6)


def test_clean_gauss5_measures_exactly():
    result = slots.measure(train(WEIGHTS["gauss5"], 300), WEIGHTS["gauss5"], False)
    assert np.allclose(result["g_meas"], WEIGHTS["gauss5"], atol=1e-9)
    assert result["error_pct"] < 1e-6
    assert "vpp" not in result and "spur_pct" not in result


# ----------------------------------------------------------------------------
# Just past each limit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("factor, error", [(1.151, 15.1), (1.149, 14.9)])
def test_shape_error_at_the_limit(factor, error):
    weights = scaled("gauss5", 3, factor)
    result = slots.measure(train(weights), WEIGHTS["gauss5"], False)
    assert result["error_pct"] == pytest.approx(error, abs=1e-6)


@pytest.mark.parametrize("shift, error", [(0.151, 15.1), (0.149, 14.9)])
def test_shape_error_on_a_small_tap_uses_the_floor(shift, error):
    """g(2) = 0.0216 is measured against 0.25, not against itself."""
    weights = WEIGHTS["gauss5"].copy()
    weights[1] += shift * 0.25
    result = slots.measure(train(weights), WEIGHTS["gauss5"], False)
    assert result["error_pct"] == pytest.approx(error, abs=1e-6)


@pytest.mark.parametrize("deviation", [0.0375, -0.0375])
@pytest.mark.parametrize("target, error", [(0.2499, 15.0), (0.2501, 100 * 0.0375 / 0.2501)])
def test_weight_floor_at_a_quarter(target, error, deviation):
    """A tap wanted just under 0.25 is held to the floor, one just over to
    itself: the same 0.0375 miss gives 15.000 % and 14.994 %."""
    wanted = WEIGHTS["gauss5"].copy()
    wanted[2] = target
    built = wanted.copy()
    built[2] += deviation
    result = slots.measure(train(built), wanted, False)
    assert result["error_pct"] == pytest.approx(error, abs=1e-6)


@pytest.mark.parametrize("share, spur", [(0.101, 10.1), (0.099, 9.9)])
def test_spur_at_the_limit(share, spur):
    tau = 200e-12
    height = share * 2 * AMPLITUDE
    wave = train(WEIGHTS["monocycle"], spikes=[(crossing(3.5, tau), height)])
    result = slots.measure(wave, WEIGHTS["monocycle"], True)
    assert result["spur_pct"] == pytest.approx(spur, abs=1e-6)


@pytest.mark.parametrize("amplitude, vpp_mv", [(0.04995, 99.9), (0.05005, 100.1)])
def test_vpp_at_the_limit(amplitude, vpp_mv):
    result = slots.measure(train(WEIGHTS["monocycle"], amplitude=amplitude), WEIGHTS["monocycle"], True)
    assert 1e3 * result["vpp"] == pytest.approx(vpp_mv, abs=1e-6)


# ----------------------------------------------------------------------------
# Worst, least and greatest, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("larger", [4, 5])
def test_normalized_to_the_largest_slot(larger):
    weights = WEIGHTS["monocycle"].copy()
    weights[(9 - larger) - 1] = 0.9
    result = slots.measure(train(weights), WEIGHTS["monocycle"], True)
    assert result["g_meas"][larger - 1] == pytest.approx(1.0)
    assert result["g_meas"][(9 - larger) - 1] == pytest.approx(0.9)
    assert result["error_pct"] == pytest.approx(10.0)


@pytest.mark.parametrize("first, second", [(0.04, 0.03), (0.03, 0.04)])
def test_shape_error_is_the_worst_tap(first, second):
    """Tap 2 (floor 0.25) and tap 6 (0.4181) moved by unequal errors."""
    weights = WEIGHTS["gauss5"].copy()
    weights[1] += first * 0.25
    weights[5] += second * 0.4181
    result = slots.measure(train(weights), WEIGHTS["gauss5"], False)
    assert result["error_pct"] == pytest.approx(100 * max(first, second), abs=1e-6)


@pytest.mark.parametrize("early, late", [(0.008, 0.005), (0.005, 0.008)])
def test_spur_is_the_greater_window(early, late):
    tau = 200e-12
    spikes = [(crossing(3.5, tau), early), (crossing(9.5, tau), late)]
    result = slots.measure(train(WEIGHTS["monocycle"], spikes=spikes), WEIGHTS["monocycle"], True)
    assert result["spur_pct"] == pytest.approx(100 * max(early, late) / (2 * AMPLITUDE), abs=1e-6)


@pytest.mark.parametrize("at, distance", [(4.5, 0.75), (5.5, 0.75), (3.875, 0.125), (6.125, 0.125)])
def test_spur_leaves_out_the_two_slots_and_their_margins(at, distance):
    """A 50 mV spike inside slot 4 or 5, or within a quarter slot of them,
    counts only with the tail that reaches the nearest window edge."""
    tau = 200e-12
    wave = train(WEIGHTS["monocycle"], spikes=[(crossing(at, tau), 0.05)])
    result = slots.measure(wave, WEIGHTS["monocycle"], True)
    reach = 0.05 * np.exp(-0.5 * (distance * tau / SPIKE_SIGMA) ** 2)
    small_taps = 0.0001 * AMPLITUDE
    assert result["spur_pct"] <= 100 * (reach + small_taps) / result["vpp"] + 1e-9


def test_spur_counts_the_record_end():
    tau = 200e-12
    wave = train(WEIGHTS["monocycle"], flat=lambda time: 0.01 * (time > crossing(10.9, tau)))
    assert slots.measure(wave, WEIGHTS["monocycle"], True)["spur_pct"] == pytest.approx(100 * 0.01 / 0.13)


# ----------------------------------------------------------------------------
# Gate feedthrough (design review R22)
# ----------------------------------------------------------------------------

def feedthrough(tau, idle, active):
    """A spike at both edges of every pair, idle or not, against the sense
    of its steering change; the two pairs at a slot boundary add."""
    spikes = []
    for n in range(1, slots.COUNT + 1):
        height = active if n in (4, 5) else idle
        spikes.append((crossing(n, tau), -(-1) ** n * height))
        spikes.append((crossing(n + 1, tau), (-1) ** n * height))
    return spikes


@pytest.mark.parametrize("width", slots.WIDTHS)
def test_edge_spikes_leave_vpp_and_weights(width):
    clean = slots.measure(train(WEIGHTS["monocycle"], width), WEIGHTS["monocycle"], True)
    spiked = slots.measure(train(WEIGHTS["monocycle"], width, spikes=feedthrough(width * 1e-12, 0.00325, 0.0065)),
                           WEIGHTS["monocycle"], True)
    assert spiked["vpp"] == pytest.approx(clean["vpp"], rel=1e-9)
    assert np.allclose(spiked["g_meas"], clean["g_meas"], atol=1e-9)


@pytest.mark.parametrize("width", slots.WIDTHS)
def test_spur_sees_the_idle_tap_spikes(width):
    """Two idle pairs of 3.25 mV each meet at slot boundaries 2, 3 and 7,
    which is 5 % of a 130 mV monocycle. The larger spikes of pairs 4 and 5
    at their own slot edges are left out."""
    wave = train(WEIGHTS["monocycle"], width, spikes=feedthrough(width * 1e-12, 0.00325, 0.0065))
    result = slots.measure(wave, WEIGHTS["monocycle"], True)
    assert result["spur_pct"] == pytest.approx(100 * 0.0065 / 0.13, rel=1e-3)
    assert slots.measure(train(WEIGHTS["monocycle"], width), WEIGHTS["monocycle"], True)["spur_pct"] < 0.01


# ----------------------------------------------------------------------------
# Signs
# ----------------------------------------------------------------------------

def test_flipped_tap_sign():
    """Pair 3 of the fifth derivative with its drains uncrossed."""
    signs = [1, 1, -1, 1, 1, 1, 1]
    result = slots.measure(train(WEIGHTS["gauss5"], signs=signs), WEIGHTS["gauss5"], False)
    assert result["sign_errors"] == 1
    assert result["g_meas"][2] == pytest.approx(-0.4181)
    assert result["error_pct"] == pytest.approx(200.0)


def test_idle_tap_sign_is_not_counted():
    """Tap 1 (g = 0) and the monocycle's 0.0001 taps sit under 0.01."""
    signs = [-1, -1, 1, 1, 1, 1, -1]
    weights = WEIGHTS["monocycle"].copy()
    weights[0] = 0.005
    result = slots.measure(train(weights, signs=signs), WEIGHTS["monocycle"], True)
    assert result["sign_errors"] == 0


@pytest.mark.parametrize("target, count", [(0.0099, 0), (0.01, 1), (0.0101, 1)])
def test_sign_floor_on_the_wanted_weight(target, count):
    """Tap 2 flipped: counted from a wanted weight of 0.01 up."""
    wanted = WEIGHTS["gauss5"].copy()
    wanted[1] = target
    result = slots.measure(train(wanted, signs=[1, -1, 1, 1, 1, 1, 1]), wanted, False)
    assert result["g_meas"][1] == pytest.approx(-target)
    assert result["sign_errors"] == count


@pytest.mark.parametrize("built, count", [(0.0001, 0), (0.0, 1), (-0.0001, 1)])
def test_sign_floor_on_the_measured_weight(built, count):
    """Tap 2 of the fifth derivative (0.0216) counts once it is not
    positive, so a tap that measures exactly zero counts."""
    weights = WEIGHTS["gauss5"].copy()
    weights[1] = built
    result = slots.measure(train(weights), WEIGHTS["gauss5"], False)
    assert result["g_meas"][1] == pytest.approx(built, abs=1e-12)
    assert result["sign_errors"] == count


def test_flipped_monocycle_tap_leaves_no_spur():
    """Pair 4 uncrossed: slot 4 and slot 5 have the same sign, Vpp is 0,
    the weights still measure and spur has nothing to divide by."""
    wave = train(WEIGHTS["monocycle"], signs=[1, 1, 1, -1, 1, 1, 1])
    result = slots.measure(wave, WEIGHTS["monocycle"], True)
    assert result["vpp"] == pytest.approx(0.0, abs=1e-12)
    assert result["spur_pct"] is None
    assert result["sign_errors"] == 1
    assert result["error_pct"] == pytest.approx(200.0)


# ----------------------------------------------------------------------------
# Bad waveforms
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [("garbled.txt", "not a number"),
                                           ("nan.txt", "not finite"),
                                           ("renamed.txt", "columns"),
                                           ("short.txt", "fields"),
                                           ("backwards.txt", "time does not increase"),
                                           ("header_only.txt", "0 data rows"),
                                           ("empty.txt", "empty")])
def test_bad_waveform_files_fail(case, message):
    with pytest.raises(slots.SlotError, match=message):
        slots.read_waveform(SLOT_CASES / case, VDD)


def test_absent_waveform_file_fails(tmp_path):
    with pytest.raises(slots.SlotError, match="cannot read"):
        slots.read_waveform(tmp_path / "combiner_monocycle_200.txt", VDD)


def test_missing_crossing_fails():
    wave = train(WEIGHTS["gauss5"])
    wave["v(c3)"] = np.full_like(wave["time"], LOW)
    wave["v(cb3)"] = np.full_like(wave["time"], VDD)
    with pytest.raises(slots.SlotError, match="pulse 3"):
        slots.slots(wave)


def test_extra_crossing_fails():
    wave = train(WEIGHTS["gauss5"])
    glitch = (wave["time"] > 2.0e-9) & (wave["time"] < 2.05e-9)
    wave["v(c2)"] = np.where(glitch, VDD, wave["v(c2)"])
    wave["v(cb2)"] = np.where(glitch, LOW, wave["v(cb2)"])
    with pytest.raises(slots.SlotError, match="pulse 2: 2 rising and 2 falling"):
        slots.slots(wave)


def test_record_cut_before_slot_seven_ends_fails():
    wave = train(WEIGHTS["gauss5"])
    keep = wave["time"] < crossing(7.5, 200e-12)
    with pytest.raises(slots.SlotError, match="pulse 7"):
        slots.slots({name: values[keep] for name, values in wave.items()})


@pytest.mark.parametrize("width", [200, 300])
@pytest.mark.parametrize("margin, passes", [(2e-12, True), (-2e-12, False)])
def test_record_must_run_two_slots_past_the_train(width, margin, passes):
    tau = width * 1e-12
    wave = train(WEIGHTS["monocycle"], width)
    keep = wave["time"] <= crossing(8, tau) + slots.TAIL_SLOTS * tau + margin
    cut = {name: values[keep] for name, values in wave.items()}
    if passes:
        assert slots.measure(cut, WEIGHTS["monocycle"], True)["vpp"] > 0
    else:
        with pytest.raises(slots.SlotError, match="record ends"):
            slots.measure(cut, WEIGHTS["monocycle"], True)


def test_all_zero_samples_fail():
    with pytest.raises(slots.SlotError, match="zero"):
        slots.measure(train(WEIGHTS["gauss5"], amplitude=0.0), WEIGHTS["gauss5"], False)


# ----------------------------------------------------------------------------
# Overlapping slots
# ----------------------------------------------------------------------------

def test_touching_slots_measure():
    """Slot n + 1 starts at the crossing that ends slot n, as the slots of
    the tap fit run from n tau to (n + 1) tau."""
    result = slots.measure(train(WEIGHTS["monocycle"]), WEIGHTS["monocycle"], True)
    assert np.array_equal(result["slots"][1:, 0], result["slots"][:-1, 1])
    assert np.allclose(result["g_meas"], WEIGHTS["monocycle"], atol=1e-9)


@pytest.mark.parametrize("width", slots.WIDTHS)
def test_make_before_break_overlap_measures(width):
    """Every slot ends 14.4 ps after the next starts, as the crossings of
    the combiner bench at tt do."""
    overlap = 14.4 / width
    ends = {n: n + 1 + overlap for n in range(1, slots.COUNT + 1)}
    result = slots.measure(train(WEIGHTS["monocycle"], width, ends=ends), WEIGHTS["monocycle"], True)
    assert np.allclose(result["slots"][:-1, 1] - result["slots"][1:, 0], 14.4e-12, atol=1e-15)
    assert np.allclose(result["g_meas"], WEIGHTS["monocycle"], atol=1e-9)


def test_slot_stretched_across_the_next_fails():
    wave = train(WEIGHTS["monocycle"], ends={4: 6.5})
    with pytest.raises(slots.SlotError, match="slot 4 .* overlaps the centre of slot 5"):
        slots.slots(wave)


@pytest.mark.parametrize("shift_ps, fails", [(-0.1, False), (0.1, True)])
def test_slot_end_at_the_next_centre(shift_ps, fails):
    """Slot 4 ends just before or just past the centre of slot 5."""
    wave = train(WEIGHTS["monocycle"], ends={4: 5.5 + shift_ps / 200})
    if fails:
        with pytest.raises(slots.SlotError, match="slot 4 .* overlaps the centre of slot 5 at 1600.0 ps"):
            slots.slots(wave)
    else:
        assert slots.slots(wave)[3, 1] == pytest.approx(crossing(5.5, 200e-12) + shift_ps * 1e-12, abs=1e-15)


@pytest.mark.parametrize("shift_ps, fails", [(0.1, False), (-0.1, True)])
def test_slot_start_at_the_previous_centre(shift_ps, fails):
    """Slot 5 starts just after or just before the centre of slot 4."""
    wave = train(WEIGHTS["monocycle"], starts={5: 4.5 + shift_ps / 200})
    if fails:
        with pytest.raises(slots.SlotError, match="slot 5 .* overlaps the centre of slot 4 at 1400.0 ps"):
            slots.slots(wave)
    else:
        assert slots.slots(wave)[4, 0] == pytest.approx(crossing(4.5, 200e-12) + shift_ps * 1e-12, abs=1e-15)


# ----------------------------------------------------------------------------
# Samples outside the supply
# ----------------------------------------------------------------------------

def test_sample_cut_short_in_the_spur_window_fails():
    """v(outp) at the centre of slot 2 reads 9.900033 for 9.900033e-01."""
    path = SLOT_CASES / "cut_short.txt"
    with pytest.raises(slots.SlotError, match=re.escape(f"{path} line 102: v(outp) = 9.900033 lies more")):
        slots.read_waveform(path, VDD)


def test_sample_cut_short_restored_measures(tmp_path):
    """The same file with the exponent put back measures as the clean train."""
    lines = (SLOT_CASES / "cut_short.txt").read_text().splitlines()
    assert " 9.900033 " in lines[101]
    lines[101] = lines[101].replace(" 9.900033 ", " 9.900033e-01 ")
    path = tmp_path / "restored.txt"
    path.write_text("\n".join(lines) + "\n")
    result = slots.measure(slots.read_waveform(path, VDD), WEIGHTS["monocycle"], True)
    assert result["vpp"] == pytest.approx(2 * AMPLITUDE, rel=1e-6)
    assert result["spur_pct"] == pytest.approx(100 * 0.0001 / 2, abs=0.001)


@pytest.mark.parametrize("case, vdd, line", [("supply_high_inside.txt", 1.5, None),
                                             ("supply_high_outside.txt", 1.5, 3),
                                             ("supply_low_inside.txt", 1.5, None),
                                             ("supply_low_outside.txt", 1.5, 4),
                                             ("supply_high_inside.txt", 1.3, 3),
                                             ("supply_high_outside.txt", 1.8, None),
                                             ("supply_low_outside.txt", 1.8, 4)])
def test_supply_band(case, vdd, line):
    """1.999 and 2.001 V against VDD + 0.5 V, -0.499 and -0.501 V against
    -0.5 V, at the supplies of the locked corners."""
    path = SLOT_CASES / case
    if line is None:
        assert len(slots.read_waveform(path, vdd)["time"]) == 3
    else:
        with pytest.raises(slots.SlotError, match=re.escape(f"{path} line {line}: ") + ".* outside the 0 to "
                           + re.escape(f"{vdd:g} V supply")):
            slots.read_waveform(path, vdd)


@pytest.mark.parametrize("vdd", [0.0, -1.5, float("nan")])
def test_unusable_supply_fails(vdd):
    with pytest.raises(slots.SlotError, match="supply"):
        slots.read_waveform(SLOT_CASES / "supply_low_inside.txt", vdd)


# ----------------------------------------------------------------------------
# Bench figures over both widths
# ----------------------------------------------------------------------------

def test_bench_figures_of_clean_runs(tmp_path):
    figures = slots.bench_figures(bench_folder(tmp_path), WEIGHTS, VDD)
    assert len(figures) == 14 + 4 * slots.COUNT
    assert figures["mono_vpp_mv"] == pytest.approx(130.0)
    assert figures["gauss5_g3_200"] == pytest.approx(0.4181)
    assert figures["mono_sign_errors"] == 0 and figures["gauss5_sign_errors"] == 0


@pytest.mark.parametrize("setting, prefix", [("monocycle", "mono"), ("gauss5", "gauss5")])
@pytest.mark.parametrize("worse", slots.WIDTHS)
def test_shape_error_is_the_worse_width(tmp_path, setting, prefix, worse):
    better = OTHER[worse]
    changes = {(setting, worse): {"weights": scaled(setting, 5, 0.88)},
               (setting, better): {"weights": scaled(setting, 5, 0.95)}}
    figures = slots.bench_figures(bench_folder(tmp_path, changes), WEIGHTS, VDD)
    assert figures[f"{prefix}_error_{worse}_pct"] == pytest.approx(12.0)
    assert figures[f"{prefix}_error_{better}_pct"] == pytest.approx(5.0)
    assert figures[f"{prefix}_error_pct"] == pytest.approx(12.0)


@pytest.mark.parametrize("lower", slots.WIDTHS)
def test_vpp_is_the_lower_width(tmp_path, lower):
    higher = OTHER[lower]
    changes = {("monocycle", lower): {"amplitude": 0.055}, ("monocycle", higher): {"amplitude": 0.06}}
    figures = slots.bench_figures(bench_folder(tmp_path, changes), WEIGHTS, VDD)
    assert figures[f"mono_vpp_{lower}_mv"] == pytest.approx(110.0)
    assert figures[f"mono_vpp_{higher}_mv"] == pytest.approx(120.0)
    assert figures["mono_vpp_mv"] == pytest.approx(110.0)


@pytest.mark.parametrize("worse", slots.WIDTHS)
def test_spur_is_the_worse_width(tmp_path, worse):
    def spiked(width, height):
        return {"spikes": [(crossing(3.5, width * 1e-12), height)]}
    better = OTHER[worse]
    changes = {("monocycle", worse): spiked(worse, 0.013), ("monocycle", better): spiked(better, 0.0065)}
    figures = slots.bench_figures(bench_folder(tmp_path, changes), WEIGHTS, VDD)
    assert figures[f"spur_{worse}_pct"] == pytest.approx(10.0, abs=1e-6)
    assert figures["spur_pct"] == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("flipped, count", [((200,), 1), ((300,), 1), ((200, 300), 2)])
def test_sign_errors_count_both_widths(tmp_path, flipped, count):
    signs = [1, 1, -1, 1, 1, 1, 1]
    changes = {("gauss5", width): {"signs": signs} for width in flipped}
    figures = slots.bench_figures(bench_folder(tmp_path, changes), WEIGHTS, VDD)
    assert figures["gauss5_sign_errors"] == count
    for width in flipped:
        assert figures[f"gauss5_g3_{width}"] == pytest.approx(-0.4181)


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

def test_post_prints_every_figure(tmp_path):
    folder = bench_folder(tmp_path)
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    expected = slots.bench_figures(folder, WEIGHTS, VDD)
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=1e-9), name
    assert re.search(r"^mono_sign_errors = 0$", result.stdout, re.M)


@pytest.mark.parametrize("case", ["garbled.txt", "renamed.txt", "short.txt", "backwards.txt", "empty.txt"])
def test_post_fails_on_a_bad_file(tmp_path, case):
    folder = bench_folder(tmp_path)
    shutil.copy(SLOT_CASES / case, folder / "combiner_gauss5_300.txt")
    result = run_post(folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "combiner_gauss5_300.txt" in result.stderr


def test_post_fails_on_a_sample_cut_short(tmp_path):
    folder = bench_folder(tmp_path)
    shutil.copy(SLOT_CASES / "cut_short.txt", folder / "combiner_monocycle_200.txt")
    result = run_post(folder)
    assert result.returncode != 0 and result.stdout == ""
    assert "combiner_monocycle_200.txt line 102: v(outp) = 9.900033" in result.stderr


@pytest.mark.parametrize("vdd, passes", [("1.5", True), ("1.3", False)])
def test_post_holds_samples_to_the_run_supply(tmp_path, vdd, passes):
    """v(outp) reaches 1.9 V in the spur window: inside the band at 1.5 V,
    outside at 1.3 V."""
    wave = train(WEIGHTS["monocycle"], 300, flat=lambda time: 1.82 * (np.abs(time - 1.1e-9) < 0.5e-12))
    folder = bench_folder(tmp_path)
    write(folder / "combiner_monocycle_300.txt", wave)
    assert wave["v(outp)"].max() == pytest.approx(1.9, abs=1e-5)
    result = run_post(folder, vdd=vdd)
    if passes:
        assert result.returncode == 0, result.stderr
        assert printed(result.stdout)["spur_300_pct"] > 1000
    else:
        assert result.returncode != 0 and result.stdout == ""
        assert "combiner_monocycle_300.txt line 1102: v(outp)" in result.stderr


@pytest.mark.parametrize("vdd, message", [(None, "SIGNOFF_VDD is not set"), ("", "SIGNOFF_VDD is not set"),
                                          ("1.5V", "SIGNOFF_VDD: not a number"),
                                          ("0", "not a positive number")])
def test_post_fails_without_a_usable_supply(tmp_path, vdd, message):
    environment = dict(os.environ, SIGNOFF_DIR=str(bench_folder(tmp_path)))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True,
                            env=environment, timeout=120)
    assert result.returncode != 0 and result.stdout == ""
    assert message in result.stderr


def test_post_fails_on_a_missing_file(tmp_path):
    folder = bench_folder(tmp_path)
    (folder / "combiner_monocycle_300.txt").unlink()
    result = run_post(folder)
    assert result.returncode != 0 and result.stdout == ""
    assert "combiner_monocycle_300.txt" in result.stderr


def test_post_fails_on_a_missing_crossing(tmp_path):
    folder = bench_folder(tmp_path)
    wave = train(WEIGHTS["monocycle"], 300)
    wave["v(cb6)"] = np.full_like(wave["time"], VDD)
    write(folder / "combiner_monocycle_300.txt", wave)
    result = run_post(folder)
    assert result.returncode != 0 and result.stdout == ""
    assert "pulse 6" in result.stderr


def test_post_leaves_out_spur_on_zero_vpp(tmp_path):
    """The other figures print, so their rows fail on their own values, and
    the spur rows find no value."""
    folder = bench_folder(tmp_path, {("monocycle", 200): {"signs": [1, 1, 1, -1, 1, 1, 1]}})
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert "spur_200_pct" not in figures and "spur_pct" not in figures
    assert "spur_300_pct" in figures
    assert figures["mono_vpp_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["mono_error_pct"] == pytest.approx(200.0)
    assert "no spur figure at 200 ps" in result.stderr


def test_post_fails_on_a_missing_weights_row(tmp_path):
    """The post in a copy of the tree whose tap-weight table lacks a row."""
    tree = tmp_path / "tree"
    for part in ["benches/combiner_post.py", "checks/slots.py"]:
        (tree / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, tree / part)
    (tree / "sizing" / "taps").mkdir(parents=True)
    shutil.copy(SLOT_CASES / "weights_missing.tsv", tree / "sizing" / "taps" / "weights.tsv")
    result = run_post(bench_folder(tmp_path / "run"), tree / "benches" / "combiner_post.py")
    assert result.returncode != 0 and result.stdout == ""
    assert "gauss5 tap 6" in result.stderr


def test_post_fails_without_a_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True,
                            env=environment, timeout=120)
    assert result.returncode != 0 and result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr
