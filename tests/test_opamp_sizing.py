# ============================================================================
# test_opamp_sizing.py    replica-bias op-amp sizing and loop runs
# ============================================================================

import math
from pathlib import Path

import pytest

from conftest import CORNERS, Script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "sizing" / "opamp.tcl"
CASES = ROOT / "tests" / "cases" / "opamp"
NOKIT = ROOT / "tests" / "cases" / "kit" / "nokit"
OUTPUT = ROOT / "sizing" / "opamp"

pytestmark = pytest.mark.usefixtures("tclsh_on_path")
needs_ngspice = pytest.mark.usefixtures("simulator")

SIZING = Script(SCRIPT)
tcl, tcl_error = SIZING.tcl, SIZING.error

# Estimate against probe: crossover within a factor of 1.5, margin within
# 12 degrees
UGF_RATIO = 1.5
MARGIN_SPREAD = 12.0


def read_rows(path):
    lines = [line for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    header = lines[0].split("\t")
    return [dict(zip(header, line.split("\t"))) for line in lines[1:]]


def report_rows(variant, path=OUTPUT / "report.tsv"):
    return [row for row in read_rows(path) if row["variant"] == variant]


def report_row(corner, tau, variant="miller"):
    for row in report_rows(variant):
        if row["corner"] == corner and row["tau_ps"] == str(tau):
            return row
    raise AssertionError(f"no report row for {corner}, {tau} ps, {variant}")


# ----------------------------------------------------------------------------
# Options and kit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, text", [
    (["--frob", "1"], "unknown option '--frob'"),
    (["--jobs", "two"], "--jobs must be a whole number from 1 to 3"),
    (["--jobs", "0"], "--jobs must be a whole number from 1 to 3"),
    (["--jobs", "4"], "--jobs must be a whole number from 1 to 3"),
    (["--only", "nowhere"], "unknown corner 'nowhere'"),
    (["--only", "tt_1v3_m40"], "unknown corner 'tt_1v3_m40'"),
    (["--variant", "both2"], "--variant must be miller, fc or both"),
    (["--jobs"], "option --jobs needs a value"),
])
def test_bad_options_fail_and_write_nothing(tmp_path, arguments, text):
    SIZING.rejects(tmp_path, arguments, text)


def test_missing_kit_fails_and_writes_nothing(tmp_path):
    SIZING.rejects(tmp_path, ["--only", "tt"], "model library not found", env={"PDK_ROOT": str(NOKIT)})


def test_run_kinds_follow_the_variant():
    result = tcl("puts [opamp::run_kinds miller]\nputs [opamp::run_kinds fc]\n"
                 "puts [llength [opamp::run_kinds both]]")
    assert result.stdout.splitlines() == [
        "follower supply miller_200 half_200 miller_300 half_300",
        "follower supply fc_200 fc_300", "8"]


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def parse(case, kind="miller_200"):
    return tcl(f"puts [dict size [opamp::parse [kit::read_file {{{CASES / case}}}] {kind}]]",
               check=False)


def test_good_output_is_read():
    result = parse("run_good.log")
    assert result.returncode == 0, result.stderr
    assert int(result.stdout) == 37
    assert int(parse("follower_good.log", "follower").stdout) == 5


@pytest.mark.parametrize("case, text", [
    ("run_missing.log", "no value for pm"),
    ("run_garbled.log", "value of ugf is not a number"),
    ("run_flag.log", "flag found is neither 0 nor 1"),
    ("run_twice.log", "vbp is printed 2 times"),
    ("no_such_run.log", "no file"),
])
def test_bad_output_fails(case, text):
    result = parse(case)
    assert result.returncode != 0
    assert text in result.stderr


def test_a_missing_run_log_fails(tmp_path):
    assert "bad run" in tcl_error(f"opamp::read_run {{{tmp_path}}} tt miller_200")


def test_garbled_seed_fails():
    assert "vctrl of tt is not a number" in tcl_error(
        f"opamp::seeds {{{CASES / 'seeds_garbled.tsv'}}}")


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

BASE = f"""
set values [opamp::parse [kit::read_file {{{CASES / 'run_good.log'}}}] miller_200]
set row [opamp::figures $values tt 200 miller]
"""


def flags(**changes):
    body = BASE + "".join(f"dict set row {key} {{{value}}}\n" for key, value in changes.items())
    return tcl(body + "puts [opamp::flags $row]").stdout.split()


def test_the_good_run_has_no_flags():
    assert flags() == []


@pytest.mark.parametrize("changes, flag", [
    ({"loop_gain_db": 49.99}, "gain"),
    ({"pm_deg": 54.99}, "margin"),
    ({"shift_p": 0.4499}, "shift"),
    ({"shift_n": 0.4499}, "shift"),
    ({"least_room": -0.0001}, "headroom"),
    ({"found": 0}, "no_crossing"),
])
def test_a_figure_just_past_its_limit_is_flagged(changes, flag):
    assert flags(**changes) == [flag]


@pytest.mark.parametrize("changes", [
    {"loop_gain_db": 50.01}, {"pm_deg": 55.01}, {"shift_p": 0.4501}, {"shift_n": 0.4501},
    {"least_room": 0.0001},
])
def test_a_figure_just_inside_its_limit_is_not_flagged(changes):
    assert flags(**changes) == []


def test_flags_reject_a_garbled_figure():
    assert "pm_deg is not a number" in tcl_error(BASE + "dict set row pm_deg x\nopamp::flags $row")
    assert "no column 'found'" in tcl_error(BASE + "dict unset row found\nopamp::flags $row")


def test_follower_rule_just_under_its_floor_fails():
    for vgs, holds in ((0.4499, "no"), (0.4501, "yes")):
        result = tcl(f"puts [lindex [lindex [opamp::hand_checks "
                     f"{{tt {{vgs 0.6}} sf_low_cold {{vgs {vgs}}}}} {{}}] 0] 2]")
        assert result.stdout.strip() == holds


# The least headroom of a run names the device that has it.
def test_least_headroom_names_its_device():
    result = tcl(BASE + "dict set values xtail_vds 0.11\ndict set values xtail_vdsat 0.1\n"
                 "set row [opamp::figures $values tt 200 miller]\n"
                 "puts \"[dict get $row least_device] [format %.3f [dict get $row least_room]]\"")
    assert result.stdout.split() == ["XTAIL", "0.010"]


# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
def test_pick_largest_and_smallest_in_both_orders(reverse):
    rows = "{corner a g 3.0} {corner b g 1.0} {corner c g 2.0}"
    flip = "set rows [lreverse $rows]" if reverse else ""
    result = tcl(f"set rows {{{rows}}}\n{flip}\n"
                 "puts \"[dict get [opamp::pick max $rows g] corner] [dict get [opamp::pick min $rows g] corner]\"")
    assert result.stdout.split() == ["a", "b"]


def test_pick_rejects_a_garbled_value():
    assert "not a number" in tcl_error("opamp::pick max {{corner a g 1} {corner b g y}} g")


@pytest.mark.parametrize("reverse", [False, True])
def test_least_follower_shift_in_both_orders(reverse):
    followers = [("tt", 0.60), ("sf_low_cold", 0.48), ("fs_low_hot", 0.66)]
    if reverse:
        followers.reverse()
    text = " ".join(f"{corner} {{vgs {vgs}}}" for corner, vgs in followers)
    assert tcl(f"puts [opamp::least_shift {{{text}}}]").stdout.split() == ["sf_low_cold", "0.48"]


# The budget takes the worse width for gain and for margin separately.
@pytest.mark.parametrize("worse", [200, 300])
def test_budget_takes_the_worse_width(worse):
    other = 500 - worse
    result = tcl(f"""
set opamp::unit_caps {{tt 2e-13}}
set rows [list \
    [dict create corner tt tau_ps {worse} variant miller loop_gain_db 51 pm_deg 60] \
    [dict create corner tt tau_ps {other} variant miller loop_gain_db 58 pm_deg 80] \
    [dict create corner tt tau_ps {worse} variant fc loop_gain_db 10 pm_deg 10]]
foreach entry [opamp::budget_rows $rows {{tt {{iamp 4.7e-5}}}}] {{
    puts [join $entry |]
}}
""")
    lines = result.stdout.splitlines()
    assert f"tt|loop_gain_db|51.00|dB|worst width, {worse} ps" in lines
    assert f"tt|loop_pm_deg|60.00|deg|worst width, {worse} ps" in lines
    assert "tt|opamp_ma|0.0470|mA|op-amp, followers and IB at 1.5 V" in lines


# ----------------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------------

# One pole at 1 kHz with a gain of 1000 crosses at 1 MHz; a second pole at
# 1 MHz leaves 51.8 degrees; a left-half-plane zero at 2 MHz adds 30.
@pytest.mark.parametrize("p2, zero, ugf, pm", [
    (1e12, 0.0, 1e6, 90.0),
    (2 * math.pi * 1e6, 0.0, 0.786e6, 51.8),
    (1e12, -1 / (2 * math.pi * 2e6), 1.155e6, 120.0),
])
def test_two_pole_estimate_matches_a_hand_case(p2, zero, ugf, pm):
    p1 = 2 * math.pi * 1e3
    result = tcl(f"puts [opamp::two_pole 1000.0 {p1} {p2} {zero}]")
    found_ugf, found_pm = (float(x) for x in result.stdout.split())
    assert found_ugf == pytest.approx(ugf, rel=0.01)
    assert found_pm == pytest.approx(pm, abs=0.5)


def test_follower_gain_from_its_run():
    result = tcl(f"puts [opamp::follower_gain [opamp::parse "
                 f"[kit::read_file {{{CASES / 'follower_good.log'}}}] follower]]")
    gm, gmb, gds = 3.48931e-05, 7.07092e-06, 2.52384e-06
    assert float(result.stdout) == pytest.approx(gm / (gm + gmb + gds), rel=1e-6)


def test_currents_follow_the_width_ratios():
    result = tcl("set c [opamp::currents dt_opamp]\n"
                 "puts \"[dict get $c follower] [dict get $c tail] [dict get $c stage]\"")
    assert [float(x) for x in result.stdout.split()] == pytest.approx([10e-6, 5e-6, 10e-6])


# ----------------------------------------------------------------------------
# Estimate against probe
# ----------------------------------------------------------------------------

def check_estimate(row):
    ratio = float(row["ugf_mhz"]) / float(row["est_ugf_mhz"])
    assert 1 / UGF_RATIO <= ratio <= UGF_RATIO, f"{row['corner']} {row['tau_ps']}: ratio {ratio:.2f}"
    spread = abs(float(row["pm_deg"]) - float(row["est_pm_deg"]))
    assert spread <= MARGIN_SPREAD, f"{row['corner']} {row['tau_ps']}: {spread:.1f} deg"


# A fresh run at tt, Miller variant only, about 15 s on three jobs
@needs_ngspice
def test_probe_run_matches_the_estimate_at_tt(tmp_path):
    result = SIZING.program("--only", "tt", "--variant", "miller", "--out", str(tmp_path / "out"),
                            "--scratch", str(tmp_path / "scratch"))
    assert result.returncode == 0, result.stderr
    rows = report_rows("miller", tmp_path / "out" / "report.tsv")
    assert [(row["corner"], row["tau_ps"]) for row in rows] == [("tt", "200"), ("tt", "300")]
    for row in rows:
        check_estimate(row)
        assert float(row["pm_deg"]) > 0 and float(row["loop_gain_db"]) > 40
    for name in ("report.tsv", "sizes.tsv", "cells.spice", "budget.tsv", "summary.txt"):
        assert "sizing/opamp.tcl" in "\n".join((tmp_path / "out" / name).read_text().splitlines()[:4])


# Compensation is set where the replica gain is near its largest at a
# fast corner (ff_high_cold, 200 ps), where the margin is least.
def test_estimate_matches_the_committed_probe_at_the_compensation_corner():
    check_estimate(report_row("ff_high_cold", 200))
    check_estimate(report_row("ff_high_cold", 200, "miller_half"))


@pytest.mark.xfail(strict=True, reason="at sf_low_cold the estimate puts the crossover 1.85 and 1.94"
                   " times above the probe run (6.62 against 3.58 MHz at 200 ps), and at ss_low_hot"
                   " and 200 ps 1.8 times above it")
def test_estimate_matches_the_probe_at_every_corner():
    for row in report_rows("miller"):
        check_estimate(row)


# The run's follower shift against the lone follower's Vgs at the design
# current; a swapped input or a shift read from the wrong node is far off.
def test_follower_shift_matches_the_hand_vgs():
    for row in report_rows("miller"):
        for column in ("shift_p_v", "shift_n_v"):
            assert abs(float(row[column]) - float(row["hand_shift_v"])) <= 0.03, row["corner"]


# ----------------------------------------------------------------------------
# Committed outputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["report.tsv", "sizes.tsv", "cells.spice", "budget.tsv",
                                  "summary.txt"])
def test_outputs_name_their_generator(name):
    text = (OUTPUT / name).read_text()
    assert "sizing/opamp.tcl" in "\n".join(text.splitlines()[:4])


def test_report_covers_every_corner_width_and_variant():
    rows = read_rows(OUTPUT / "report.tsv")
    assert sorted((row["corner"], row["tau_ps"], row["variant"]) for row in rows) == sorted(
        (corner, tau, variant) for corner in CORNERS for tau in ("200", "300")
        for variant in ("miller", "miller_half", "fc"))


def test_budget_holds_every_item_of_every_corner():
    items = {}
    for row in read_rows(OUTPUT / "budget.tsv"):
        items.setdefault(row["corner"], {})[row["item"]] = float(row["value"])
    for corner in CORNERS:
        for item in ("opamp_ma", "loop_gain_db", "loop_pm_deg"):
            assert item in items[corner], (corner, item)
    assert 500 <= items["all"]["miller_cap_ff"] <= 5000
    assert items["all"]["bias_ua"] == 5


def test_cells_are_written_from_the_size_table():
    text = tcl("puts -nonewline [opamp::cells_text]").stdout
    assert (OUTPUT / "cells.spice").read_text() == text
    inside = False
    for line in text.splitlines():
        if line.startswith(".subckt"):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif inside and line and not line.startswith("*"):
            assert line.startswith("X"), f"not a kit instance: {line}"
            assert " m=" not in line
            assert any(f"sky130_fd_pr__{device}" in line for device in (
                "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt", "cap_mim_m3_1", "res_high_po_0p69"))
            if "pfet" in line:
                assert float(line.split(" l=")[1].split()[0]) >= 0.35
    assert ".subckt dt_opamp INP INN OUT IB VDD VSS" in text
    assert ".subckt dt_opamp_fc INP INN OUT IB VDD VSS" in text
    assert ".subckt dt_replica VR VBP VCTRL VDD VSS" in text


# The replica is the dt_mcml half: poly, four PMOS loads on VBP, two input
# fingers held on at VDD and the six tail fingers on VCTRL.
def test_replica_is_the_mcml_half():
    lines = tcl("puts [join [opamp::replica_lines [opamp::mcml_path]] \\n]").stdout.splitlines()
    assert sum("VR VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.8" in line for line in lines) == 4
    assert sum("VDD VR VSS sky130_fd_pr__res_high_po_0p69 l=15.5" in line for line in lines) == 1
    assert sum("VR VDD CS VSS sky130_fd_pr__nfet_01v8_lvt w=3.8" in line for line in lines) == 2
    assert sum("CS VCTRL VSS VSS" in line for line in lines) == 6
    assert not any("OUTN" in line or "INP" in line for line in lines)


def test_halved_cap_netlist_has_half_the_units():
    result = tcl("puts [regexp -all -line {^XCC} [opamp::cells_text]] \n"
                 "puts [regexp -all -line {^XCC} [opamp::cells_text {} 1]]")
    assert result.stdout.split() == ["6", "3"]


def test_miller_margin_holds_at_every_corner_and_width():
    assert [(row["corner"], row["tau_ps"], row["pm_deg"]) for row in report_rows("miller")
            if float(row["pm_deg"]) < 55] == []


def test_follower_shift_holds_at_every_corner():
    for row in report_rows("miller"):
        assert min(float(row["shift_p_v"]), float(row["shift_n_v"])) >= 0.45, row["corner"]


def test_swing_error_is_under_2_mv_where_the_loop_gain_holds():
    for row in report_rows("miller"):
        if float(row["loop_gain_db"]) >= 50:
            assert abs(float(row["swing_error_mv"])) <= 2, row["corner"]


# Halving the Miller cap takes the margin under 55 degrees at
# ff_high_cold and 200 ps only, so the fault is caught there.
def test_halved_cap_fails_the_margin_somewhere():
    failing = [(row["corner"], row["tau_ps"]) for row in report_rows("miller_half")
               if float(row["pm_deg"]) < 55]
    assert failing == [("ff_high_cold", "200")]


@pytest.mark.xfail(strict=True, reason="loop gain is 22.6 dB at ss_low_hot, 200 ps (VBP at 62 mV puts"
                   " the second stage in triode), and 42.7 and 47.4 dB at fs_low_hot (the input pair"
                   " sits 0.07 to 0.08 V above Vdsat)")
def test_miller_loop_gain_holds_at_every_corner_and_width():
    assert [(row["corner"], row["tau_ps"], row["loop_gain_db"]) for row in report_rows("miller")
            if float(row["loop_gain_db"]) < 50] == []


@pytest.mark.xfail(strict=True, reason="the tail of dt_opamp is 11 mV into triode at sf_low_cold, and"
                   " the second stage 30 mV into triode at ss_low_hot, 200 ps")
def test_every_saturated_device_has_headroom():
    assert [(row["corner"], row["tau_ps"], row["least_device"]) for row in report_rows("miller")
            if float(row["least_room_v"]) < 0] == []


@pytest.mark.xfail(strict=True, reason="dt_opamp_fc reaches 50 dB at 4 of 14 settings only; its"
                   " cascodes leave saturation at every 1.3 V corner and its PMOS cascode at ff_high_hot")
def test_folded_cascode_loop_gain_holds_at_every_corner_and_width():
    assert [(row["corner"], row["tau_ps"]) for row in report_rows("fc")
            if float(row["loop_gain_db"]) < 50] == []


def test_folded_cascode_margin_holds_where_it_crosses():
    for row in report_rows("fc"):
        assert float(row["pm_deg"]) >= 55, row["corner"]


@pytest.mark.xfail(strict=True, reason="the hand estimate gives 49.6 dB of loop gain at the smallest"
                   " replica gain (ff_high_cold, 300 ps), under 50 dB; the probe run gives 50.9 dB")
def test_every_hand_rule_holds():
    text = (ROOT / "sizing" / "opamp" / "summary.txt").read_text()
    rules = [line for line in text.splitlines()
             if line.strip().startswith(("follower shift", "loop gain,", "margin,"))]
    assert len(rules) == 3
    assert [line.split()[-1] for line in rules] == ["yes", "yes", "yes"]
