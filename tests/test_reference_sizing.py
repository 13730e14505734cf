# ============================================================================
# test_reference_sizing.py    swing reference sizing and its outputs
# ============================================================================

import re
from pathlib import Path

import pytest

from conftest import CORNERS, Script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "sizing" / "reference.tcl"
CASES = ROOT / "tests" / "cases" / "reference"
NOKIT = ROOT / "tests" / "cases" / "kit" / "nokit"
OUTPUT = ROOT / "sizing" / "reference"

pytestmark = pytest.mark.usefixtures("tclsh_on_path")
needs_ngspice = pytest.mark.usefixtures("simulator")

SIZING = Script(SCRIPT)
tcl, tcl_error = SIZING.tcl, SIZING.error


def read_rows(path):
    lines = [line for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    header = lines[0].split("\t")
    return [dict(zip(header, line.split("\t"))) for line in lines[1:]]


def report_row(point, cell):
    for row in read_rows(OUTPUT / "report.tsv"):
        if row["point"] == point and row["candidate"] == cell:
            return row
    raise AssertionError(f"no report row for {point}, {cell}")


# ----------------------------------------------------------------------------
# Options and kit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, text", [
    (["--frob", "1"], "unknown option '--frob'"),
    (["--jobs", "two"], "--jobs must be a whole number from 1 to 3"),
    (["--jobs", "0"], "--jobs must be a whole number from 1 to 3"),
    (["--jobs", "4"], "--jobs must be a whole number from 1 to 3"),
    (["--only", "nowhere"], "unknown point 'nowhere'"),
    (["--only", "tt_1v5_125"], "unknown point 'tt_1v5_125'"),
    (["--job", "op:nowhere"], "unknown job 'op:nowhere'"),
    (["--jobs"], "option --jobs needs a value"),
])
def test_bad_options_fail_and_write_nothing(tmp_path, arguments, text):
    SIZING.rejects(tmp_path, arguments, text)


def test_missing_kit_fails_and_writes_nothing(tmp_path):
    SIZING.rejects(tmp_path, ["--only", "tt"], "model library not found", env={"PDK_ROOT": str(NOKIT)})


def test_points_hold_matrix_mid_corners_and_crossings():
    result = tcl("set kinds {}\n"
                 "dict for {name point} [reference::points] {dict incr kinds [dict get $point kind]}\n"
                 "puts $kinds")
    assert result.stdout.split() == ["matrix", "20", "mid", "5", "corner", "7", "cross", "6"]


def test_a_locked_corner_brings_its_start_up_runs():
    result = tcl("puts [reference::job_names [reference::options {--only ss_low_cold}]]\n"
                 "puts [reference::job_names [reference::options {--only tt_1v3_m40}]]\n"
                 "puts [llength [reference::job_names [reference::options {}]]]")
    assert result.stdout.splitlines() == ["op:ss_low_cold start:ss_low_cold nostart:ss_low_cold",
                                          "op:tt_1v3_m40", "53"]


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def parse(case):
    return tcl(f"puts [dict size [reference::parse [kit::read_file {{{CASES / case}}}] [reference::op_names]]]",
               check=False)


def test_good_output_is_read():
    result = parse("run_good.log")
    assert result.returncode == 0, result.stderr
    assert int(result.stdout) == 19


@pytest.mark.parametrize("case, text", [
    ("run_missing.log", "no value for core_a"),
    ("run_garbled.log", "value of s3_a is not a number"),
    ("run_nan.log", "value of g1_b is not a number"),
    ("no_such_run.log", "no file"),
])
def test_bad_output_fails(case, text):
    result = parse(case)
    assert result.returncode != 0
    assert text in result.stderr


def test_bad_result_file_fails(tmp_path):
    bad = tmp_path / "result.tsv"
    bad.write_text("vsw_end_a\tcore_end_a\n0.3\tx\n")
    message = tcl_error(f"reference::read_values {{{bad}}} {{vsw_end_a core_end_a}}")
    assert "value of core_end_a is not a number" in message
    message = tcl_error(f"reference::read_values {{{bad}}} {{vsw_end_a start_end_a}}")
    assert "no column 'start_end_a'" in message


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def drop_flags(vsw, share):
    return tcl(f"puts [reference::drop_flags {vsw} {share}]").stdout.split()


# The band is 15 % of 300 mV, so 255 and 345 mV.
def test_drop_just_past_the_band_is_flagged():
    assert drop_flags(0.3451, 1) == ["band"]
    assert drop_flags(0.3449, 1) == []
    assert drop_flags(0.2549, 1) == ["band"]
    assert drop_flags(0.2551, 1) == []


def test_share_takes_out_loop_error_and_three_sigma():
    # 15 % - 2 % - 3 * 3 mV / 300 mV = 10 %
    assert float(tcl("puts [reference::share 0.003]").stdout) == pytest.approx(0.10)
    assert "mismatch sigma must be" in tcl_error("reference::share -0.001")


def test_drop_just_past_the_share_is_flagged():
    share = 0.10
    assert drop_flags(0.3301, share) == ["share"]
    assert drop_flags(0.3299, share) == []
    assert drop_flags(0.2699, share) == ["share"]
    assert drop_flags(0.2701, share) == []
    assert "drop is not a number" in tcl_error("reference::drop_flags x 0.1")


def start_flags(core, end, device):
    values = f"core_a {core} core_end_a {end} start_end_a {device}"
    return tcl(f"puts [reference::start_flags {{{values}}} a]").stdout.split()


# The start-up device may carry 1 % of the core current at the end of the
# ramp; a core under half its operating current has not started.
def test_start_up_current_just_past_its_limit_is_flagged():
    assert start_flags(4e-6, 4e-6, 40.1e-9) == ["start_current"]
    assert start_flags(4e-6, 4e-6, 39.9e-9) == []


def test_a_core_just_under_half_its_current_is_off():
    assert start_flags(4e-6, 1.99e-6, 0) == ["off"]
    assert start_flags(4e-6, 2.01e-6, 0) == []


def test_start_flags_reject_a_garbled_or_missing_value():
    assert "core_end_a is missing or not a number" in \
        tcl_error("reference::start_flags {core_a 4e-6 core_end_a x start_end_a 0} a")
    assert "start_end_a is missing or not a number" in \
        tcl_error("reference::start_flags {core_a 4e-6 core_end_a 4e-6} a")


def test_a_bad_size_table_fails():
    assert "native length 1 um is outside" in \
        tcl_error("reference::size_rows {c XM2 nfet_03v3_nvt 5 1 1 parallel}")
    assert "PMOS length 0.15 um is under 0.35 um" in \
        tcl_error("reference::size_rows {c XP1 pfet_01v8_lvt 5 0.15 1 parallel}")
    assert "join must be parallel or series" in \
        tcl_error("reference::size_rows {c XR1 res_xhigh_po 2.85 20 4 both}")


# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------

def pick(order, column, reverse):
    flip = "set rows [lreverse $rows]" if reverse else ""
    result = tcl(f"""
set rows [kit::read_table [kit::read_file {{{CASES / 'picks.tsv'}}}] {{point}}]
{flip}
puts [dict get [reference::pick {order} $rows {column}] point]
""")
    return result.stdout.strip()


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_largest_and_smallest_in_both_orders(reverse):
    assert pick("max", "vsw_mv", reverse) == "sf_1v8_m40"
    assert pick("min", "vsw_mv", reverse) == "fs_1v3_125"
    assert pick("max", "idd_ua", reverse) == "ff_1v8_125"
    assert pick("min", "idd_ua", reverse) == "fs_1v3_125"


def test_pick_rejects_a_garbled_value_and_no_rows():
    assert "not a number" in tcl_error("reference::pick max {{point a x 1} {point b x y}} x")
    assert "no row has a value" in tcl_error("reference::pick max {} x")


@pytest.mark.parametrize("order", [("a", 0.05, "b", 0.10), ("b", 0.10, "a", 0.05)])
def test_choice_takes_the_smaller_deviation_in_both_orders(order):
    first, first_value, second, second_value = order
    result = tcl(f"puts [reference::choose {{{first} {first_value} {second} {second_value}}}]")
    assert result.stdout.strip() == "a"


@pytest.mark.parametrize("values, where", [
    ("{where p value 10} {where q value -30} {where r value 20}", "q"),
    ("{where r value 20} {where p value 10} {where q value -30}", "q"),
    ("{where p value -5} {where q value 3} {where r value 40}", "r"),
])
def test_largest_slope_by_magnitude_in_any_place(values, where):
    assert tcl(f"puts [dict get [reference::largest {{{values}}}] where]").stdout.strip() == where


@pytest.mark.parametrize("hand, sample, used", [(0.003, 0.002, 0.003), (0.002, 0.003, 0.003)])
def test_budget_sigma_is_the_larger_in_both_orders(hand, sample, used):
    assert float(tcl(f"puts [reference::sigma_used {hand} {sample}]").stdout) == pytest.approx(used)


def test_slopes_take_the_right_sense():
    rows = ("{kind matrix candidate c process tt vdd 1.3 temp -40 vsw_mv 300}"
            " {kind matrix candidate c process tt vdd 1.8 temp -40 vsw_mv 310}"
            " {kind matrix candidate c process tt vdd 1.3 temp 125 vsw_mv 283.5}")
    result = tcl(f"set s [reference::slopes {{{rows}}} c]\n"
                 "puts [dict get [lindex [dict get $s supply] 0] value]\n"
                 "puts [dict get [lindex [dict get $s drift] 0] value]")
    supply, drift = (float(value) for value in result.stdout.split())
    assert supply == pytest.approx(20.0)
    assert drift == pytest.approx(-0.1)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def test_cells_hold_only_kit_devices_and_name_their_generator():
    text = (OUTPUT / "cells.spice").read_text()
    assert "generator  sizing/reference.tcl" in "\n".join(text.splitlines()[:5])
    for line in text.splitlines():
        if line.strip() and not line.startswith(("*", ".subckt", ".ends")):
            assert line.startswith("X"), line
            assert "sky130_fd_pr__" in line, line
            assert " m=" not in line
    assert ".subckt dt_reference VDD VREF IBIAS VSS" in text
    assert ".subckt dt_reference_mos VDD VREF IBIAS VSS" in text


def test_nostart_cells_leave_the_start_up_device_out():
    result = tcl("set table {}\n"
                 "foreach row [kit::read_table [kit::read_file {" + str(OUTPUT / "sizes.tsv") + "}] {cell}] {\n"
                 "    dict with row {regsub {^sky130_fd_pr__} $device {} device\n"
                 "        lappend table $cell $instance $device $w $l $count $join}\n"
                 "}\n"
                 "puts [reference::cells_text $table nostart]")
    assert "XMS1" not in result.stdout
    assert ".subckt dt_reference_nostart" in result.stdout


# ----------------------------------------------------------------------------
# Hand comparisons with the committed run
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand")
    result = tcl(f"set sizes [reference::run_hand {{{folder}}}]\n"
                 "puts \"[dict get $sizes vgs_lvt] [dict get $sizes vgs_native]"
                 " [dict get [reference::hand_sigma $sizes] total]\"")
    return [float(value) for value in result.stdout.split()]


@needs_ngspice
def test_core_dv_at_tt_matches_the_threshold_difference(hand):
    vgs_lvt, vgs_native, _ = hand
    measured = float(report_row("tt", "dt_reference")["s2_mv"]) / 1e3
    assert measured == pytest.approx(vgs_lvt - vgs_native, rel=0.06)


def test_drop_at_tt_is_dv_times_the_poly_ratio():
    sizes = {row["instance"]: row for row in read_rows(OUTPUT / "sizes.tsv") if row["cell"] == "dt_reference"}
    ratio = (int(sizes["XR2"]["count"]) * float(sizes["XR2"]["l"])) / \
        (int(sizes["XR3"]["count"]) * float(sizes["XR3"]["l"]))
    row = report_row("tt", "dt_reference")
    assert float(row["vsw_mv"]) == pytest.approx(float(row["s3_mv"]) * ratio, rel=0.01)
    # The loop's dV sits below the follower's by the native's DIBL only.
    assert float(row["vsw_mv"]) == pytest.approx(float(row["s2_mv"]) * ratio, rel=0.08)


def test_supply_current_at_tt_is_five_core_currents():
    # mirror, diode, bias output and the two-finger follower
    row = report_row("tt", "dt_reference")
    assert float(row["idd15_ua"]) == pytest.approx(5 * float(row["core_ua"]), rel=0.1)


@needs_ngspice
def test_hand_sigma_is_within_a_factor_of_two_of_the_mismatch_run(hand):
    text = (OUTPUT / "summary.txt").read_text()
    sample = float(re.search(r"sigma of ([0-9.]+) mV", text).group(1)) / 1e3
    assert sample / 2 < hand[2] < sample * 2


def test_sample_sigma_of_known_values():
    result = tcl("puts [dict get [reference::sample_sigma {1 2 3 4}] sigma]")
    assert float(result.stdout) == pytest.approx(1.2909944, rel=1e-6)
    assert "two samples" in tcl_error("reference::sample_sigma {1}")


def test_budget_has_every_locked_corner_and_the_choice():
    rows = read_rows(OUTPUT / "budget.tsv")
    items = {(row["corner"], row["item"]) for row in rows}
    for corner in CORNERS:
        for item in ("vsw_a", "vsw_b", "reference_ma"):
            assert (corner, item) in items
    for item in ("deviation_a", "deviation_b", "mismatch_sigma_a", "reference_share", "choice"):
        assert ("all", item) in items


# ----------------------------------------------------------------------------
# One point
# ----------------------------------------------------------------------------

@needs_ngspice
def test_one_corner_writes_its_rows(tmp_path):
    out = tmp_path / "out"
    result = SIZING.program("--only", "fs_low_hot", "--out", str(out), "--scratch", str(tmp_path / "scratch"))
    assert result.returncode == 0, result.stderr
    rows = read_rows(out / "report.tsv")
    assert [row["candidate"] for row in rows] == ["dt_reference", "dt_reference_mos"]
    assert float(rows[0]["vsw_mv"]) == pytest.approx(float(report_row("fs_low_hot", "dt_reference")["vsw_mv"]),
                                                      abs=0.01)
    starts = read_rows(out / "startup.tsv")
    assert len(starts) == 4
    assert all(row["flags"] == "ok" for row in starts if row["variant"] == "start")
    assert not list(out.glob("*.part"))


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="dt_reference reaches 339.3 mV at sf_1v8_m40, 337.0 mV at"
                   " sf_1v8_125 and 328.4 mV at sf_1v5_27, past its 9.42 % share (328.2 mV)")
def test_chosen_reference_holds_its_share_at_every_point():
    rows = [row for row in read_rows(OUTPUT / "report.tsv") if row["candidate"] == "dt_reference"]
    assert len(rows) == 38
    assert [row["point"] for row in rows if "share" in row["flags"]] == []


@pytest.mark.xfail(strict=True, reason="without its start-up device the core still starts at every"
                   " locked corner, so no run shows the zero-current state the device guards")
def test_a_core_without_start_up_stays_off_somewhere():
    rows = [line.split("\t") for line in (OUTPUT / "startup.tsv").read_text().splitlines()
            if line and not line.startswith("#")]
    header, body = rows[0], rows[1:]
    flags = [dict(zip(header, row))["flags"] for row in body if dict(zip(header, row))["variant"] == "nostart"]
    assert flags and any("off" in flag for flag in flags)
