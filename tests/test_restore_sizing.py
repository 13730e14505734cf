# ============================================================================
# test_restore_sizing.py    restorer and edge-gate sizing and its outputs
# ============================================================================

from pathlib import Path

import pytest

from conftest import CORNERS, LOW_CORNERS, Script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "sizing" / "restore.tcl"
CASES = ROOT / "tests" / "cases" / "restore"
NOKIT = ROOT / "tests" / "cases" / "kit" / "nokit"
OUTPUT = ROOT / "sizing" / "restore"

pytestmark = pytest.mark.usefixtures("tclsh_on_path")
needs_ngspice = pytest.mark.usefixtures("simulator")


SIZING = Script(SCRIPT)
tcl, tcl_error, program = SIZING.tcl, SIZING.error, SIZING.program


def read_rows(path):
    lines = [line for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    header = lines[0].split("\t")
    return [dict(zip(header, line.split("\t"))) for line in lines[1:]]


def report_row(point, tau):
    for row in read_rows(OUTPUT / "report.tsv"):
        if row["point"] == point and row["tau_ps"] == str(tau):
            return row
    raise AssertionError(f"no report row for {point}, {tau} ps")


# ----------------------------------------------------------------------------
# Options and kit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, text", [
    (["--frob", "1"], "unknown option '--frob'"),
    (["--jobs", "two"], "--jobs must be a whole number from 1 to 3"),
    (["--jobs", "0"], "--jobs must be a whole number from 1 to 3"),
    (["--jobs", "4"], "--jobs must be a whole number from 1 to 3"),
    (["--only", "nowhere"], "unknown point 'nowhere'"),
    (["--only", "tt_1v5_27"], "unknown point 'tt_1v5_27'"),
    (["--jobs"], "option --jobs needs a value"),
])
def test_bad_options_fail_and_write_nothing(tmp_path, arguments, text):
    SIZING.rejects(tmp_path, arguments, text)


def test_missing_kit_fails_and_writes_nothing(tmp_path):
    SIZING.rejects(tmp_path, ["--only", "tt"], "model library not found", env={"PDK_ROOT": str(NOKIT)})


def test_a_locked_corner_brings_its_supply_run():
    result = tcl("puts [dict get [restore::options {--only ss_low_hot}] only_list]\n"
                 "puts [dict get [restore::options {--only tt}] only_list]\n"
                 "puts [llength [dict get [restore::options {}] only_list]]")
    assert result.stdout.splitlines() == ["ss_low_hot ss_low_hot_supply", "tt", "33"]


def test_commit_leaves_no_part_files(tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("a file where a folder is wanted\n")
    good = tmp_path / "good.tsv"
    message = tcl_error(f"kit::commit [dict create {{{good}}} a {{{blocker / 'x.tsv'}}} b]")
    assert "ERROR" in message
    assert sorted(p.name for p in tmp_path.iterdir()) == ["blocker"]


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def parse(case):
    return tcl(f"puts [dict size [restore::parse [kit::read_file {{{CASES / case}}}] 200 1.5]]",
               check=False)


def test_good_output_is_read():
    result = parse("run_good.log")
    assert result.returncode == 0, result.stderr
    assert int(result.stdout) == 96


@pytest.mark.parametrize("case, text", [
    ("run_missing.log", "no value for cf_main"),
    ("run_garbled.log", "value of slice_main is not a number"),
    ("run_flag.log", "flag xs_main_found is neither 0 nor 1"),
    ("run_twice.log", "t_low_main is printed 2 times"),
    ("no_such_run.log", "no file"),
])
def test_bad_output_fails(case, text):
    result = parse(case)
    assert result.returncode != 0
    assert text in result.stderr


@pytest.mark.parametrize("case, text", [
    ("result_short.tsv", "widths are not 200, 300 ps"),
    ("result_garbled.tsv", "value of c10_main is not a number"),
])
def test_bad_point_result_fails(case, text):
    message = tcl_error(f"restore::read_result {{{CASES / case}}} tt")
    assert text in message


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

BASE = f"""
set row [lindex [restore::read_result {{{CASES / 'result_good.tsv'}}} tt] 0]
dict set row split 0.3
"""


def flags(**changes):
    body = BASE + "".join(f"dict set row {key} {{{value}}}\n" for key, value in changes.items())
    return tcl(body + "puts [restore::flags $row]").stdout.split()


def test_the_good_run_has_no_flags():
    assert flags() == []


# VDD is 1.5 V, so the level limits sit at 0.15 and 1.35 V.
@pytest.mark.parametrize("node", ["t", "tb", "y"])
def test_levels_just_past_their_limits_are_flagged(node):
    assert flags(**{f"{node}_low": 0.1501}) == [f"{node}_low"]
    assert flags(**{f"{node}_low": 0.1499}) == []
    assert flags(**{f"{node}_high": 1.3499}) == [f"{node}_high"]
    assert flags(**{f"{node}_high": 1.3501}) == []


# The state that should carry C high is 10; in the others CB is the high side.
@pytest.mark.parametrize("state", ["00", "11", "01"])
def test_a_state_just_under_the_split_is_flagged(state):
    assert flags(**{f"c{state}": 0.2, f"cb{state}": 0.499}) == [f"steer_{state}"]
    assert flags(**{f"c{state}": 0.2, f"cb{state}": 0.501}) == []


def test_the_pulse_just_under_the_split_is_flagged():
    assert flags(c10=0.899, cb10=0.6) == ["steer_10"]
    assert flags(c10=0.901, cb10=0.6) == []
    assert flags(c10_check=0.899, cb10_check=0.6) == ["steer_10_check"]
    assert flags(c10_check=0.901, cb10_check=0.6) == []


@pytest.mark.parametrize("column, flag", [
    ("t_rise", "no_t_rise"), ("tb_fall", "no_tb_fall"), ("c_fall", "no_c_fall"),
    ("cb_rise", "no_cb_rise"), ("width", "no_pulse"), ("width_check", "no_pulse_check"),
    ("split", "no_split"),
])
def test_a_missing_crossing_is_flagged(column, flag):
    assert flags(**{column: ""}) == [flag]


# A width need is met within 2 %; an inner inverter's fanout must lie
# within 2 and 4.5.
@pytest.mark.parametrize("need, note, total, holds", [
    (10.0, "", 9.799, "no"), (10.0, "", 9.801, "yes"),
    ("fanout", 4.5001, 0, "no"), ("fanout", 4.4999, 0, "yes"),
    ("fanout", 1.9999, 0, "no"), ("fanout", 2.0001, 0, "yes"),
    ("inf", "ss_low_hot", 100, "no"),
])
def test_a_size_just_past_its_rule_fails_it(need, note, total, holds):
    result = tcl(f"puts [lindex [restore::meets {{{need}}} {{{note}}} {total}] 0]")
    assert result.stdout.strip() == holds


def test_hand_sizing_finds_a_narrow_tail():
    result = tcl("""
set table {}
foreach {cell instance device w l fingers} $restore::sizes {
    if {$instance eq "XTAIL"} {set w 1.1}
    lappend table $cell $instance $device $w $l $fingers
}
foreach row [restore::size_report $table] {
    if {[dict get $row instance] eq "XTAIL"} {puts [dict get $row holds]}
}
""")
    assert result.stdout.strip() == "no"


def test_flags_reject_a_garbled_level():
    assert "t_low is not a number" in tcl_error(BASE + "dict set row t_low x\nrestore::flags $row")
    assert "no column 'split'" in tcl_error(BASE + "dict unset row split\nrestore::flags $row")


# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------

def picks(order, column, reverse):
    flip = "set rows [lreverse $rows]" if reverse else ""
    result = tcl(f"""
set rows [kit::read_table [kit::read_file {{{CASES / 'picks.tsv'}}}] {{point}}]
{flip}
puts [dict get [restore::pick {order} $rows {column}] point]
""")
    return result.stdout.strip()


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_largest_and_smallest_in_both_orders(reverse):
    assert picks("max", "t_low", reverse) == "ff_1v8_125"
    assert picks("min", "t_low", reverse) == "tt_1v8_m40"
    assert picks("max", "t_rise", reverse) == "fs_1v3_125"
    assert picks("min", "t_rise", reverse) == "tt_1v8_m40"
    assert picks("min", "steer", reverse) == "fs_1v3_125"
    assert picks("max", "steer", reverse) == "tt_1v8_m40"


def test_pick_rejects_a_garbled_value_and_an_empty_column():
    assert "not a number" in tcl_error("restore::pick max {{point a x 1} {point b x y}} x")
    assert "no row has a value" in tcl_error("restore::pick max {{point a x {}}} x")


@pytest.mark.parametrize("values, worst", [
    ({"c_rise": 1e-10, "c_fall": 3e-10, "cb_fall": 2e-10, "cb_rise": ""}, "c_fall"),
    ({"c_rise": 3e-10, "c_fall": 1e-10, "cb_fall": 2e-10, "cb_rise": 2.5e-10}, "c_rise"),
    ({"c_rise": 1e-10, "c_fall": 1e-10, "cb_fall": 2e-10, "cb_rise": 4e-10}, "cb_rise"),
])
def test_worst_edge_in_either_place(values, worst):
    row = " ".join(f"{key} {{{value}}}" for key, value in values.items())
    assert tcl(f"puts [lindex [restore::edge_delay {{{row}}}] 0]").stdout.strip() == worst


@pytest.mark.parametrize("least", ["00", "01"])
def test_least_steering_margin_in_both_orders(least):
    other = "01" if least == "00" else "00"
    result = tcl(BASE + f"dict set row c{least} 0.2\ndict set row cb{least} 0.55\n"
                 f"dict set row c{other} 0.2\ndict set row cb{other} 0.65\n"
                 "puts [format %.3f [dict get [restore::complete $row] steer]]")
    assert result.stdout.strip() == "0.050"


# The budget takes the worse C/CB delay of the two widths.
@pytest.mark.parametrize("slower", [200, 300])
def test_budget_edge_delay_takes_the_worse_width(slower):
    result = tcl(f"""
set rows [lmap row [restore::read_result {{{CASES / 'result_good.tsv'}}} tt] {{
    dict set row c_fall [expr {{[dict get $row tau_ps] == {slower} ? 4e-10 : 3e-10}}]
    restore::complete $row
}}]
foreach entry [restore::budget_rows $rows] {{
    if {{[lindex $entry 1] eq "edge_delay"}} {{puts "[lindex $entry 2] [lindex $entry 4]"}}
}}
""")
    value, note = result.stdout.strip().split(" ", 1)
    assert float(value) == pytest.approx(400.0)
    assert note.endswith(f"c fall, {slower} ps")


# ----------------------------------------------------------------------------
# Hand comparisons
# ----------------------------------------------------------------------------

# C V / (2 I_sat) into 100 fF, with the drains and the channel charge they
# supply counted, against the last inverter alone with a sharp input edge.
@needs_ngspice
def test_last_inverter_delay_matches_the_hand_figure(tmp_path):
    result = tcl(f"""
set hand [restore::inverter_hand tt 100e-15]
set text [kit::ngspice {{{tmp_path / 'inverter'}}} [restore::inverter_deck tt 100e-15]]
set run [restore::parse $text 0 1.5 {{rise fall}}]
puts "[dict get $hand rise] [dict get $hand fall] [dict get $run rise] [dict get $run fall]"
""")
    hand_rise, hand_fall, rise, fall = (float(x) for x in result.stdout.split())
    assert 0.7 <= rise / hand_rise <= 1.4
    assert 0.7 <= fall / hand_fall <= 1.4
    assert rise < fall


def test_static_current_matches_the_tail_design_current():
    hand = dict(zip(["high", "low", "mean"], (float(x) for x in tcl(
        "set s [restore::static_hand]\n"
        "puts \"[dict get $s high] [dict get $s low] [dict get $s mean]\"").stdout.split())))
    assert hand["high"] == pytest.approx(60e-6) and hand["low"] == pytest.approx(180e-6)
    row = report_row("tt", 200)
    assert 0.8 <= float(row["static_high_ua"]) * 1e-6 / hand["high"] <= 1.25
    assert 0.8 <= float(row["static_low_ua"]) * 1e-6 / hand["low"] <= 1.25
    assert 0.8 <= float(row["static_ma"]) * 1e-3 / hand["mean"] <= 1.25


# The sum of C VDD f leaves out short-circuit current and the OTA's own
# nodes, so the run may lie above it, but not twice as high.
def test_slice_dynamic_current_matches_its_switched_capacitance():
    hand = float(tcl("puts [restore::dynamic_hand tt 1.5 400e6]").stdout)
    row = report_row("tt", 200)
    dynamic = (float(row["slice_ma"]) - float(row["static_ma"])) * 1e-3
    assert 0.75 <= dynamic / hand <= 1.5


def test_combiner_split_matches_the_table():
    hand = float(tcl("puts [restore::split_hand tt]").stdout)
    assert 0.8 <= float(report_row("tt", 200)["split_v"]) / hand <= 1.25


def test_pulse_width_follows_tau_at_the_typical_corner():
    for tau in (200, 300):
        width = float(report_row("tt", tau)["width_ps"])
        assert 0.75 * tau <= width <= 1.25 * tau


# ----------------------------------------------------------------------------
# Committed outputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["report.tsv", "sizes.tsv", "cells.spice", "budget.tsv",
                                  "summary.txt"])
def test_outputs_name_their_generator(name):
    text = (OUTPUT / name).read_text()
    assert "sizing/restore.tcl" in "\n".join(text.splitlines()[:4])


def test_report_covers_every_point_and_width():
    rows = read_rows(OUTPUT / "report.tsv")
    points = tcl("puts [dict keys [restore::points]]").stdout.split()
    assert sorted((row["point"], row["tau_ps"]) for row in rows) == \
        sorted((point, tau) for point in points for tau in ("200", "300"))
    matrix = {(row["process"], row["vdd"]) for row in rows if row["kind"] == "matrix"}
    assert matrix == {(p, v) for p in ("tt", "ss", "ff", "sf", "fs") for v in ("1.3", "1.8")}


def test_budget_holds_every_item_of_every_corner():
    items = {}
    for row in read_rows(OUTPUT / "budget.tsv"):
        items.setdefault(row["corner"], {})[row["item"]] = row["value"]
    for corner in CORNERS:
        wanted = ["slice_idd_200", "slice_idd_300", "restore_static", "latency_200",
                  "latency_300", "edge_delay"]
        if corner in LOW_CORNERS:
            wanted += ["headroom_restore_tail", "headroom_restore_pair"]
        for item in wanted:
            float(items[corner][item])


def test_cells_are_written_from_the_size_table():
    text = tcl("puts -nonewline [restore::cells_text]").stdout
    assert (OUTPUT / "cells.spice").read_text() == text
    for line in text.splitlines():
        if line.startswith("X"):
            assert "sky130_fd_pr__nfet_01v8_lvt" in line or "sky130_fd_pr__pfet_01v8_lvt" in line
            assert " m=" not in line
            if "pfet" in line:
                assert float(line.split(" l=")[1].split()[0]) >= 0.35
    assert ".subckt dt_restore INP INN T TB VBN VDD VSS" in text
    assert ".subckt dt_edge A B C VDD VSS" in text
    assert ".subckt dt_edge_bar A AB B CB VDD VSS" in text


def test_every_size_meets_its_hand_rule():
    rows = read_rows(OUTPUT / "sizes.tsv")
    assert len(rows) == 23
    assert [row["instance"] for row in rows if row["holds"] != "yes"] == []


# The plan gives about 140 uA a restorer at 1.5 V and tt.
def test_restorer_static_current_is_within_its_budget():
    values = [row["value"] for row in read_rows(OUTPUT / "budget.tsv")
              if row["corner"] == "tt" and row["item"] == "restore_static"]
    assert len(values) == 1 and float(values[0]) <= 0.14


def test_every_run_meets_its_limits_with_the_main_gate_load():
    failed = []
    for row in read_rows(OUTPUT / "report.tsv"):
        flags = [flag for flag in row["flags"].split(",") if not flag.endswith("_check")]
        if flags != ["ok"] and flags != []:
            failed.append(f"{row['point']} {row['tau_ps']}: {row['flags']}")
    assert failed == []


@pytest.mark.xfail(strict=True, reason="at twice the 30 fF gate load (60 fF) the 200 ps pulse"
                   " stays under the combiner's split at every 1.3 V process but ff_1v3_m40, and"
                   " finds no C/CB pulse at the ss and sf points (steer_10_check, no_pulse_check)")
def test_every_run_steers_its_pair_with_the_check_load():
    assert [f"{row['point']} {row['tau_ps']}" for row in read_rows(OUTPUT / "report.tsv")
            if "_check" in row["flags"]] == []


# At sf_low_cold the pair keeps 1 mV over its Vdsat with both inputs at
# VDD - 0.15 V.
def test_restorer_pair_is_saturated_at_every_low_corner():
    for row in read_rows(OUTPUT / "budget.tsv"):
        if row["item"] == "headroom_restore_pair":
            assert float(row["value"]) >= 0, row["corner"]


# The plan allows 1.0 mA of dynamic current for all 14 pair gates and the
# chains, about 0.143 mA a slice at tt.
@pytest.mark.xfail(strict=True, reason="one slice draws 0.161 mA of dynamic current at tt and"
                   " 200 ps, against about 0.143 mA a slice in the plan")
def test_slice_dynamic_current_is_within_the_plan():
    for row in read_rows(OUTPUT / "budget.tsv"):
        if row["corner"] == "tt" and row["item"] == "slice_dynamic_200":
            assert float(row["value"]) <= 1.0 / 7
