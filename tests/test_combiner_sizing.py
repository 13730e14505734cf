# ============================================================================
# test_combiner_sizing.py    combiner sizing program and its outputs
# ============================================================================

import math
import re
from pathlib import Path

import pytest

from conftest import CORNERS, LOW_CORNERS, Script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "sizing" / "combiner.tcl"
CASES = ROOT / "tests" / "cases" / "combiner"
OUTPUT = ROOT / "sizing" / "combiner"
LOW = LOW_CORNERS


pytestmark = pytest.mark.usefixtures("tclsh_on_path")


SIZING = Script(SCRIPT)
tcl, tcl_error, program = SIZING.tcl, SIZING.error, SIZING.program


def read_rows(path):
    lines = [line for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    header = lines[0].split("\t")
    return [dict(zip(header, line.split("\t"))) for line in lines[1:]]


def report():
    return {row["corner"]: row for row in read_rows(OUTPUT / "report.tsv")}


def budget():
    return {(row["corner"], row["item"]): row for row in read_rows(OUTPUT / "budget.tsv")}


# ----------------------------------------------------------------------------
# Options and kit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    (["--jobs", "0"], "--jobs must be a whole number"),
    (["--jobs", "4"], "--jobs must be a whole number"),
    (["--jobs", "two"], "--jobs must be a whole number"),
    (["--only", "tt_hot"], "unknown corner 'tt_hot'"),
    (["--bogus", "1"], "unknown option '--bogus'"),
    (["--only"], "needs a value"),
    (["--only", "--jobs"], "needs a value"),
])
def test_option_errors_write_nothing(tmp_path, arguments, message):
    SIZING.rejects(tmp_path, arguments, message)


def test_wrong_kit_fails_clearly_and_writes_nothing(tmp_path):
    SIZING.rejects(tmp_path, ["--only", "tt"], "model library not found",
                   env={"PDK_ROOT": str(ROOT / "tests" / "cases" / "kit" / "nokit")})


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def eta_of(name, tau=200):
    return tcl(f"puts [combiner::figures_eta [kit::read_file {{{CASES / name}}}] {tau}]")


def test_eta_reads_a_good_log():
    figures = dict(zip(*[iter(eta_of("eta_good.log").stdout.split())] * 2))
    step = -0.0429019 - 0.0359249
    assert float(figures["step"]) == pytest.approx(step)
    assert float(figures["eta"]) == pytest.approx(-step / (0.000770275 * 100))


@pytest.mark.parametrize("name, message", [
    ("eta_garbled.log", "value of v_mid is not a number"),
    ("eta_missing.log", "no value for v_mid"),
    ("eta_slot.log", "slot is 240 ps, expected 200 ps"),
])
def test_eta_rejects_a_bad_log(name, message):
    assert message in tcl_error(f"combiner::figures_eta [kit::read_file {{{CASES / name}}}] 200")


@pytest.mark.parametrize("name, message", [
    ("columns_garbled.txt", "not a number: 'oops'"),
    ("columns_short.txt", "2 fields, expected 3"),
    ("columns_renamed.txt", "columns are 'cm load', expected 'cm pair1'"),
    ("columns_absent.txt", "no data file"),
])
def test_sweep_columns_reject_bad_files(name, message):
    assert message in tcl_error(f"combiner::read_columns {{{CASES / name}}} {{cm pair1}}")


def test_settling_rejects_a_loop_that_did_not_move():
    rows = "{0 0.8} {2e-8 0.8} {1e-7 0.8005} {4e-7 0.8006}"
    assert "moved" in tcl_error(f"combiner::settling {{{rows}}} 2e-8 0.02 0.02")


def test_settling_takes_the_last_time_outside_the_band():
    rows = "{0 0.8} {2e-8 0.8} {5e-8 0.81} {8e-8 0.8195} {1e-7 0.8201} {4e-7 0.82}"
    result = tcl(f"puts [combiner::settling {{{rows}}} 2e-8 0.02 0.02]")
    assert float(result.stdout) == pytest.approx(6e-8)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

BASE = {"vdd": 1.3, "off_share": 0.001, "eta_200": 1.0, "eta_300": 1.0, "vpp_200": 0.15,
        "vpp_300": 0.15, "pm": 80, "ugf": 5e6, "headroom_pair": 0.1, "headroom_mirror": 0.1,
        "headroom_load": 0.1, "closed": 0, "target": 0.8, "cm_low": 0.7, "cm_high": 0.9,
        "cm_eta_200": 0.8, "cm_eta_300": 0.8}


def flags(**changes):
    row = dict(BASE, **changes)
    text = " ".join(f"{key} {value}" for key, value in row.items())
    return tcl(f"puts [combiner::flags {{{text}}}]").stdout.split()


def test_a_row_inside_every_limit_has_no_flag():
    assert flags() == []


@pytest.mark.parametrize("key, inside, outside, flag", [
    ("off_share", 0.0099, 0.0101, "off_current"),
    ("headroom_pair", 0.0501, 0.0499, "headroom_pair"),
    ("headroom_mirror", 0.0501, 0.0499, "headroom_mirror"),
    ("headroom_load", 0.0501, 0.0499, "headroom_load"),
    ("cm_low", 0.7799, 0.7801, "window"),
    ("cm_high", 0.8201, 0.8199, "window"),
    ("vpp_200", 0.1001, 0.0999, "vpp_low_200"),
    ("vpp_300", 0.1001, 0.0999, "vpp_low_300"),
    ("eta_200", 0.001, -0.001, "eta_sign_200"),
    ("pm", 60.1, 59.9, "pm_low"),
    ("ugf", 39.9e6, 40.1e6, "ugf_high"),
    ("cm_eta_300", 0.8199, 0.8201, "cm_eta_300"),
    ("cm_eta_200", 0.7801, 0.7799, "cm_eta_200"),
])
def test_each_limit_just_inside_and_just_past(key, inside, outside, flag):
    assert flag not in flags(**{key: inside})
    assert flag in flags(**{key: outside})


def test_headroom_and_window_apply_at_1v3_only():
    assert flags(vdd=1.8, headroom_load=0.01, cm_low=0.79) == []


def test_a_closed_window_is_flagged():
    assert "window" in flags(closed=1)


@pytest.mark.parametrize("run, estimate, off", [
    (0.1099, 0.1, 0), (0.1101, 0.1, 1), (0.0901, 0.1, 0), (0.0899, 0.1, 1)])
def test_monocycle_run_against_its_estimate(run, estimate, off):
    assert tcl(f"puts [combiner::mono_off {run} {estimate}]").stdout.strip() == str(off)


def edges(points):
    text = " ".join(f"{{{cm} {margin}}}" for cm, margin in points)
    words = tcl(f"puts [combiner::window_edges {{{text}}}]").stdout.split()
    return dict(zip(words[::2], words[1::2]))


def test_window_edges_interpolate_the_zero_crossings():
    found = edges([(0.6, -0.02), (0.7, 0.02), (0.8, 0.04), (0.9, -0.04)])
    assert float(found["low"]) == pytest.approx(0.65)
    assert float(found["high"]) == pytest.approx(0.85)
    assert found["low_open"] == "0" and found["high_open"] == "0"


def test_window_margin_just_past_zero_closes_the_window():
    assert edges([(0.6, -0.0001), (0.7, -0.0001)])["closed"] == "1"
    assert edges([(0.6, -0.0001), (0.7, 0.0001)])["closed"] == "0"


def test_window_takes_the_run_around_the_largest_margin():
    found = edges([(0.6, 0.01), (0.7, -0.01), (0.8, 0.03), (0.9, 0.01)])
    assert float(found["low"]) == pytest.approx(0.725)
    assert float(found["high"]) == pytest.approx(0.9)
    assert found["high_open"] == "1"
    found = edges([(0.6, 0.01), (0.7, 0.03), (0.8, -0.01), (0.9, 0.01)])
    assert float(found["low"]) == pytest.approx(0.6)
    assert float(found["high"]) == pytest.approx(0.775)


# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_corner_in_both_orders(reverse):
    flip = "set rows [lreverse $rows]" if reverse else ""
    result = tcl(f"""
set rows [kit::read_table [kit::read_file {{{CASES / 'picks.tsv'}}}] {{corner vpp_200 vpp_300}}]
{flip}
puts [combiner::worst_corner $rows]
""")
    assert result.stdout.strip() == "fs_low_hot"


WINDOWS = {"ss_low_hot": (0.74, 0.91), "ss_low_cold": (0.60, 0.99),
           "sf_low_cold": (0.69, 1.00), "fs_low_hot": (0.72, 0.85), "tt": (0.95, 1.2)}


@pytest.mark.parametrize("reverse", [False, True])
def test_shared_window_in_both_orders(reverse):
    items = list(WINDOWS.items())
    if reverse:
        items.reverse()
    text = " ".join(f"{corner} {{closed 0 low {low} high {high}}}" for corner, (low, high) in items)
    result = tcl(f"puts [combiner::choose_drop {{{text}}} {{window {{drop 0.45}}}}]")
    drop, low, high = (float(value) for value in result.stdout.split())
    assert (low, high) == (0.74, 0.85)
    assert drop == pytest.approx(1.3 - (0.74 + 0.85) / 2, abs=1e-4)


def test_shared_window_keeps_the_hand_drop_when_one_is_closed():
    text = "ss_low_hot {closed 1 low {} high {}} fs_low_hot {closed 0 low 0.7 high 0.8}"
    result = tcl(f"puts [combiner::choose_drop {{{text}}} {{window {{drop 0.45}}}}]")
    assert result.stdout.split()[0] == "0.45"


# ----------------------------------------------------------------------------
# Hand sizing limits
# ----------------------------------------------------------------------------

def sizes():
    return {row["instance"]: row for row in read_rows(OUTPUT / "sizes.tsv")}


def test_tail_reach_sits_on_its_limit():
    unit = sizes()["XU"]
    pair = sizes()["XA"]
    result = tcl(f"""
set mirror {{w {unit['w']} l {unit['l']} fingers {unit['fingers']}}}
set reach [combiner::tail_reach ss_low_hot {pair['w']} $mirror]
foreach current [list $reach [expr {{$reach * 1.01}}]] {{
    set p [combiner::pair_point ss_low_hot {pair['w']} $current 0.6]
    set m [combiner::mirror_point ss_low_hot $mirror [expr {{$current / 16}}] [dict get $p vs]]
    puts "[dict get $p off_share] [expr {{[dict get $p vs] - [dict get $m vdsat]}}]"
}}
""")
    (off_at, room_at), (off_past, room_past) = (
        [float(value) for value in line.split()] for line in result.stdout.splitlines())
    assert off_at < 0.01 and room_at >= 0.05
    assert off_past >= 0.01 or room_past < 0.05


def test_mirror_sigma_limit_just_past_the_chosen_unit_picks_another():
    chosen = sizes()["XU"]
    result = tcl("""
set sources {}
foreach corner [kit::corner_names] {
    dict set sources $corner [dict get [combiner::pair_point $corner 4 0.8e-3 0.6] vs]
}
set first [combiner::size_mirror $sources]
set ::combiner::sigma_limit [expr {[dict get $first sigma] * 0.999}]
set second [combiner::size_mirror $sources]
puts "[dict get $first area] [dict get $second area] [dict get $second sigma] $::combiner::sigma_limit"
""", timeout=300)
    first, second, sigma, limit = (float(value) for value in result.stdout.split())
    assert first == pytest.approx(float(chosen["w"]) * float(chosen["fingers"]) * float(chosen["l"]))
    assert second > first and sigma <= limit


# ----------------------------------------------------------------------------
# Hand comparisons
# ----------------------------------------------------------------------------

def test_straight_pair_step_against_i_times_r(tmp_path):
    drop = budget()[("all", "cm_drop")]["value"]
    result = tcl(f"""
set hand {{drop {drop} window {{drop {drop}}}}}
set deck [combiner::deck_eta tt $hand {{{OUTPUT / 'cells.spice'}}} 300]
set text [kit::ngspice {{{tmp_path / 'eta'}}} $deck]
set figures [combiner::figures_eta $text 300]
puts "[dict get $figures step] [dict get $figures itail] [dict get $figures eta]"
""")
    step, current, eta = (float(value) for value in result.stdout.split())
    assert step < 0, "a rising C gate on a straight pair must pull OUTP - OUTN down"
    assert -step / (current * 100) == pytest.approx(1.0, abs=0.15)
    assert current == pytest.approx(0.8e-3, rel=0.1)
    assert eta == pytest.approx(float(report()["tt"]["eta_300"]), rel=0.01)


@pytest.mark.parametrize("tau", ["200", "300"])
def test_monocycle_estimate_against_the_two_pair_run(tau):
    figures = budget()
    corners = [corner for corner, item in figures if item == f"vpp_run_{tau}"]
    assert "tt" in corners and len(corners) == 2
    for corner in corners:
        run = float(figures[(corner, f"vpp_run_{tau}")]["value"])
        estimate = float(figures[(corner, f"vpp_mono_{tau}")]["value"])
        assert run == pytest.approx(estimate, rel=0.1)


def test_pair_source_against_the_table():
    finger = sizes()["XA"]["w"]
    result = tcl(f"puts [dict get [combiner::pair_point tt {finger} 0.8e-3 0.45] vgs]")
    vgs = float(result.stdout)
    row = report()["tt"]
    assert float(row["vs_hand_v"]) == pytest.approx(1.5 - vgs, abs=1e-3)
    # The table has the source at the body, the run does not.
    assert float(row["vs_sim_v"]) == pytest.approx(1.5 - vgs, abs=0.06)


def test_tail_sigma_against_avt_over_root_area():
    text = Path("/opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice").read_text()
    avt = float(re.search(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt\s*=\s*(\S+)", text).group(1))
    unit = sizes()["XU"]
    area = float(unit["w"]) * float(unit["fingers"]) * float(unit["l"])
    figures = budget()
    corner = figures[("all", "tail_sigma_pct")]["note"].split()[-1]
    gm_id = float(report()[corner]["mirror_gm_id"])
    sigma = gm_id * avt / math.sqrt(area) * math.sqrt(1 + 1 / 16)
    assert float(figures[("all", "tail_sigma_pct")]["value"]) == pytest.approx(100 * sigma, rel=0.02)


# ----------------------------------------------------------------------------
# Committed outputs
# ----------------------------------------------------------------------------

def test_budget_holds_every_item():
    figures = budget()
    for corner in CORNERS:
        for item in ["eta_200", "eta_300", "vpp_mono_200", "vpp_mono_300", "outload_ma",
                     "gate_cap_ff", "cm_level", "cm_bw_mhz", "cm_pm_deg"]:
            assert (corner, item) in figures, (corner, item)
    for corner in LOW:
        for item in ["headroom_load", "headroom_pair", "headroom_mirror", "tail_headroom_max_ma"]:
            assert (corner, item) in figures, (corner, item)
    assert figures[("all", "m")]["value"] == "16"
    assert figures[("all", "tail_ma")]["value"] == "0.8"
    for item in ["cm_low", "cm_high", "tail_sigma_pct"]:
        assert ("all", item) in figures


def test_generated_files_name_their_generator():
    for name in ["report.tsv", "sizes.tsv", "budget.tsv", "summary.txt", "cells.spice"]:
        head = (OUTPUT / name).read_text().splitlines()[:2]
        assert any("sizing/combiner.tcl" in line for line in head), name


def test_cells_hold_no_ideal_element():
    inside = False
    for line in (OUTPUT / "cells.spice").read_text().splitlines():
        word = line.strip().split()[0].lower() if line.strip() else ""
        if word == ".subckt":
            inside = True
        elif word.startswith(".ends"):
            inside = False
        elif inside and word and not word.startswith("*"):
            assert word.startswith("x"), line
            assert " m=" not in line.lower(), line


def test_common_mode_window_at_ss_low_hot_holds_the_reference():
    figures = budget()
    low = float(figures[("all", "cm_low")]["value"])
    high = float(figures[("all", "cm_high")]["value"])
    level = float(figures[("ss_low_hot", "cm_level")]["value"])
    assert low + 0.02 <= level <= high - 0.02


# ----------------------------------------------------------------------------
# Misses
# ----------------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="with one 0.8 mA pair the copy-biased main loads carry more "
                   "than the whole tail at ff_high_hot and fs_low_hot (lvt PMOS diode near 0.1 V, "
                   "drain-induced barrier lowering), so the trim turns off and the common mode rises "
                   "75 and 247 mV over the reference")
def test_loop_holds_the_reference_with_one_pair_at_every_corner():
    for corner, row in report().items():
        target = float(row["target_v"])
        for tau in ["200", "300"]:
            assert abs(float(row[f"cm_eta_{tau}_v"]) - target) <= 0.02, corner
