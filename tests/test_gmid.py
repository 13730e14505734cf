# ============================================================================
# test_gmid.py    gm/ID lookup, sweep parser and one simulator check
# ============================================================================

import math

import pytest

from conftest import ROOT, CASES, tcl

LOOKUP = f"source {ROOT}/sizing/gmid.tcl\n"
SWEEP = f"source {ROOT}/sizing/gmid_sweep.tcl\n"
FIXTURES = ROOT / "tests" / "fixtures" / "gmid"
NGSPICE = CASES / "gmid" / "ngspice"
NFET = "nfet_01v8_lvt"


def lookup(body, folder="small"):
    """Evaluate a Tcl command against a case folder of tables."""
    return tcl(LOOKUP + f"gmid::folder {CASES / 'gmid' / folder}\nputs [{body}]\n")


def point(body, folder="small"):
    result = lookup(body, folder)
    assert result.returncode == 0, result.stderr
    words = result.stdout.split()
    return {key: float(value) for key, value in zip(words[::2], words[1::2])}


def fails(result, message):
    assert result.returncode != 0, result.stdout
    assert message in result.stderr, result.stderr


# ----------------------------------------------------------------------------
# Interpolation on the small table
# ----------------------------------------------------------------------------

def test_grid_point_reads_back():
    value = point(f"gmid::at {NFET} tt 1 0.15 0.4 0.5")
    assert value["id"] == pytest.approx(1e-6)
    assert value["gm"] == pytest.approx(1.5e-5)
    assert value["gm_id"] == pytest.approx(15)
    assert value["vth"] == pytest.approx(0.39)


def test_gate_blend_is_geometric_for_current():
    value = point(f"gmid::at {NFET} tt 1 0.15 0.3 0.5")
    assert value["id"] == pytest.approx(1e-7)
    assert value["gm"] == pytest.approx(math.sqrt(2.5e-7 * 1.5e-5))
    assert value["cgd"] == pytest.approx(2e-16)


def test_drain_blend_is_linear_for_current_geometric_for_gds():
    value = point(f"gmid::at {NFET} tt 1 0.15 0.4 0.3")
    assert value["id"] == pytest.approx(0.75e-6)
    assert value["gds"] == pytest.approx(math.sqrt(1e-6 * 1e-7))
    assert value["vth"] == pytest.approx(0.395)


def test_width_blend_is_per_micron():
    value = point(f"gmid::at {NFET} tt 2 0.15 0.4 0.5")
    assert value["id"] == pytest.approx(2e-6)
    assert value["cgg"] == pytest.approx(3e-15)


def test_length_blend_follows_power_law():
    value = point(f"gmid::at {NFET} tt 1 0.3 0.6 0.5")
    fraction = math.log(0.3 / 0.15) / math.log(0.5 / 0.15)
    assert value["id"] == pytest.approx(1e-5 * 0.25 ** fraction)
    assert value["cgg"] == pytest.approx(3e-15)
    assert value["vth"] == pytest.approx(0.39 + 0.05 * fraction)


# ----------------------------------------------------------------------------
# Grid limits
# ----------------------------------------------------------------------------

LIMITS = {"w": (1, 3), "l": (0.15, 0.5), "vgs": (0.2, 0.6), "vds": (0.1, 0.5)}
CENTRE = {"w": 2, "l": 0.3, "vgs": 0.4, "vds": 0.3}


def at_call(axis, value):
    bias = dict(CENTRE, **{axis: value})
    return f"gmid::at {NFET} tt {bias['w']} {bias['l']} {bias['vgs']} {bias['vds']}"


@pytest.mark.parametrize("axis", sorted(LIMITS))
@pytest.mark.parametrize("end", [0, 1])
def test_just_inside_limit_passes(axis, end):
    edge = LIMITS[axis][end]
    inside = edge + 1e-4 if end == 0 else edge - 1e-4
    result = lookup(at_call(axis, inside))
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("axis", sorted(LIMITS))
@pytest.mark.parametrize("end", [0, 1])
def test_just_past_limit_fails(axis, end):
    edge = LIMITS[axis][end]
    past = edge - 1e-4 if end == 0 else edge + 1e-4
    fails(lookup(at_call(axis, past)), f"{axis} {past:g}")
    fails(lookup(at_call(axis, past)), "is outside the table")


@pytest.mark.parametrize("word", ["high", "nan", "inf", "0x1"])
def test_non_number_bias_fails(word):
    fails(lookup(f"gmid::at {NFET} tt 1 0.15 {word} 0.5"), f"vgs '{word}' is not a number")


# ----------------------------------------------------------------------------
# Names, kit and tables
# ----------------------------------------------------------------------------

def test_unknown_corner_fails():
    fails(lookup(f"gmid::at {NFET} tt_hot 1 0.15 0.4 0.5"), "unknown corner 'tt_hot'")


def test_unknown_device_fails():
    fails(lookup("gmid::at nfet_01v8 tt 1 0.15 0.4 0.5"), "unknown device 'nfet_01v8'")


def test_unknown_kit_fails():
    fails(lookup("gmid::kit nokit"), "unknown kit 'nokit'")


def test_missing_table_fails():
    fails(lookup(f"gmid::at {NFET} ff_high_hot 1 0.15 0.4 0.5"), "no gm/ID table")


@pytest.mark.parametrize("case, message", [
    ("bad_number", "gm is not a number: '7.5e-O6'"),
    ("missing_column", "no column 'cgd' in the header"),
    ("short_row", "10 fields, expected 11"),
    ("truncated", "table ends after 21 of 24 rows"),
    ("reordered", "line 11: vgs is 0.6, expected 0.4"),
    ("nokit", "table is for kit 'nokit', expected 'sky130A'"),
])
def test_bad_table_fails(case, message):
    result = lookup(f"gmid::at {NFET} tt 1 0.15 0.4 0.5", case)
    fails(result, "bad gm/ID table")
    fails(result, message)


# ----------------------------------------------------------------------------
# Inverse lookups
# ----------------------------------------------------------------------------

def test_vgs_for_matches_blend():
    result = lookup(f"gmid::vgs_for {NFET} tt 1 0.15 0.5 20")
    assert result.returncode == 0, result.stderr
    fraction = math.log(25 / 20) / math.log(25 / 15)
    assert float(result.stdout) == pytest.approx(0.2 + 0.2 * fraction, abs=1e-6)


@pytest.mark.parametrize("target", ["30", "4", "0", "-5", "fast"])
def test_vgs_for_out_of_reach_fails(target):
    result = lookup(f"gmid::vgs_for {NFET} tt 1 0.15 0.5 {target}")
    assert result.returncode != 0
    assert "not reached" in result.stderr or "must be a positive number" in result.stderr


def test_density_at_grid_point():
    result = lookup(f"gmid::density {NFET} tt 1 0.15 0.5 15")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(1e-6, rel=1e-6)


def test_width_for_current():
    value = point(f"gmid::width_for {NFET} tt 0.15 0.5 15 10e-6")
    assert value["width"] == pytest.approx(10, rel=1e-6)
    assert value["finger"] == 3 and value["fingers"] == 3
    value = point(f"gmid::width_for {NFET} tt 0.15 0.5 15 10e-6 1")
    assert value["finger"] == 1 and value["fingers"] == 10


@pytest.mark.parametrize("arguments, message", [
    ("15 -1e-6", "current must be a positive number"),
    ("15 1e-6 wide", "finger width must be a positive number"),
    ("15 1e-6 7", "w 7 um is outside the table"),
])
def test_width_for_bad_input_fails(arguments, message):
    fails(lookup(f"gmid::width_for {NFET} tt 0.15 0.5 {arguments}"), message)


# ----------------------------------------------------------------------------
# Worst over corners
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order, values, expected", [
    ("max", "tt 1 ss_low_hot 2", "ss_low_hot 2"),
    ("max", "tt 2 ss_low_hot 1", "tt 2"),
    ("min", "tt 1 ss_low_hot 2", "tt 1"),
    ("min", "tt 2 ss_low_hot 1", "ss_low_hot 1"),
    ("max", "tt 2 ss_low_hot 2", "tt 2"),
])
def test_worst_picks_extreme(order, values, expected):
    result = lookup(f"gmid::worst {order} {{{values}}}")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == expected


@pytest.mark.parametrize("arguments, message", [
    ("largest {tt 1}", "order must be max or min"),
    ("max {}", "no values to compare"),
    ("max {tt 1 ss_low_hot}", "must be a dict"),
    ("min {tt 1 ss_low_hot nan}", "value for ss_low_hot is not a number"),
])
def test_worst_bad_input_fails(arguments, message):
    fails(lookup(f"gmid::worst {arguments}"), message)


def test_across_corners_both_orders():
    corners = "{tt ss_low_hot}"
    ids = f"gmid::across {NFET} id 1 0.15 0.4 0.5 {corners}"
    vths = f"gmid::across {NFET} vth 1 0.15 0.4 0.5 {corners}"
    assert lookup(f"gmid::worst max [{ids}]").stdout.split()[0] == "tt"
    assert lookup(f"gmid::worst min [{ids}]").stdout.split()[0] == "ss_low_hot"
    assert lookup(f"gmid::worst max [{vths}]").stdout.split()[0] == "ss_low_hot"
    assert lookup(f"gmid::worst min [{vths}]").stdout.split()[0] == "tt"


def test_across_unknown_figure_fails():
    fails(lookup(f"gmid::across {NFET} speed 1 0.15 0.4 0.5 tt"), "unknown figure 'speed'")


# ----------------------------------------------------------------------------
# Sweep output parser
# ----------------------------------------------------------------------------

def parse(data, log=FIXTURES / "nfet_tt_run.log", rows=29):
    script = SWEEP + f"""
set log [kit::read_file {log}]
set data [kit::read_file {data}]
set table [sweep::parse $log $data [sweep::names {NFET} 1] {rows}]
puts "[llength $table] [llength [lindex $table 0]]"
puts [sweep::figures [lindex $table end] 1.5 0.05]
"""
    return tcl(script)


def test_parser_reads_captured_output():
    result = parse(FIXTURES / "nfet_tt_vds1_x1.dat")
    assert result.returncode == 0, result.stderr
    size, figures = result.stdout.splitlines()
    assert size == "29 15"
    last = (FIXTURES / "nfet_tt_vds1_x1.dat").read_text().splitlines()[-1].split()
    values = [float(word) for word in figures.split()]
    assert values[0] == pytest.approx(float(last[1]), rel=1e-3)

    # gm and gds at the terminals fall below the model's own in triode
    assert 0.8 * float(last[2]) < values[1] < 0.99 * float(last[2])
    assert 0.8 * float(last[3]) < values[2] < 0.99 * float(last[3])


@pytest.mark.parametrize("case, message", [
    ("garbled.dat", "holds 'nan', not a number"),
    ("short.dat", "19 rows, expected 29"),
    ("short_row.dat", "has 13 values, expected 15"),
    ("empty.dat", "empty ngspice data"),
    ("wrong_vector.dat", "ngspice data header is"),
])
def test_parser_rejects_bad_data(case, message):
    fails(parse(NGSPICE / case), message)


def test_parser_rejects_failed_run():
    result = parse(FIXTURES / "nfet_tt_vds1_x1.dat", log=NGSPICE / "failed.log")
    fails(result, "ngspice reported: Error: Timestep too small")


def test_failed_run_leaves_no_table(tmp_path):
    out = tmp_path / "tables"
    script = SWEEP + f"""
proc kit::ngspice {{folder deck}} {{
    file mkdir $folder
    return [kit::read_file {NGSPICE / 'failed.log'}]
}}
sweep::table {NFET} tt {out} {tmp_path / 'runs'}
"""
    fails(tcl(script), "ngspice wrote no vds1_x1.dat")
    assert not out.exists() or not any(out.iterdir())


def test_width_off_bin_edge_fails():
    script = SWEEP + f"dict set sweep::devices {NFET} widths {{0.42 2}}\nsweep::sizes {NFET}\n"
    fails(tcl(script), "width 2 um of nfet_01v8_lvt is not a bin edge")


@pytest.mark.parametrize("arguments, message", [
    (["--kit", "nokit"], "unknown kit 'nokit'"),
    (["--jobs", "4"], "--jobs must be 1, 2 or 3"),
    (["--corner", "tt_hot"], "unknown corner 'tt_hot'"),
    (["--device", "nfet_01v8"], "unknown device 'nfet_01v8'"),
    (["--width", "1"], "unknown option '--width'"),
])
def test_sweep_options_fail(arguments, message):
    quoted = " ".join(arguments)
    result = tcl(f"set argv0 {ROOT}/sizing/gmid_sweep.tcl\nset argv {{{quoted}}}\n"
                 f"source {ROOT}/sizing/gmid_sweep.tcl\n")
    fails(result, message)


# ----------------------------------------------------------------------------
# Committed table against a one-point simulation
# ----------------------------------------------------------------------------

@pytest.mark.usefixtures("simulator")
def test_committed_table_matches_operating_point():
    folder = ROOT / "build" / "tests" / "gmid_op"
    script = LOOKUP + f"""
set deck [join [list "* one nfet point" [kit::header tt] \\
    "vg g 0 dc 0.8" "vd d 0 dc 0.55" \\
    "x1 d g 0 0 sky130_fd_pr__{NFET} w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58" \\
    ".control" "op" "let current = -i(vd)" "print current" ".endc" ".end"] \\n]
set text [kit::ngspice {folder} $deck]
puts "[dict get [kit::values $text current] current] [dict get [gmid::at {NFET} tt 1 0.15 0.8 0.55] id]"
"""
    result = tcl(script)
    assert result.returncode == 0, result.stderr
    simulated, table = (float(word) for word in result.stdout.split())
    assert simulated > 1e-6
    assert table == pytest.approx(simulated, rel=0.01)


def test_vgs_carrying_inverts_the_table():
    result = tcl(f"source {ROOT}/sizing/gmid.tcl\n"
                 "set v [gmid::vgs_carrying nfet_01v8_lvt tt 3 0.15 0.55 100e-6]\n"
                 "puts \"$v [dict get [gmid::at nfet_01v8_lvt tt 3 0.15 $v 0.55] id]\"\n"
                 "set c [gmid::vgs_carrying nfet_01v8_lvt tt 3 0.15 0.55 100e-6 0.01]\n"
                 "puts \"[expr {abs($c - $v)}]\"\n")
    assert result.returncode == 0, result.stderr
    first, second = result.stdout.splitlines()
    vgs, current = map(float, first.split())
    assert 0.3 < vgs < 1.2 and abs(current / 100e-6 - 1) < 1e-6
    assert float(second) < 0.01


@pytest.mark.parametrize("current", ["1e-15", "1"])
def test_vgs_carrying_rejects_a_current_outside_the_table(current):
    result = tcl(f"source {ROOT}/sizing/gmid.tcl\ngmid::vgs_carrying nfet_01v8_lvt tt 3 0.15 0.55 {current}\n")
    assert result.returncode != 0 and "cannot carry" in result.stderr


def test_require_fails_on_a_missing_table(tmp_path):
    result = tcl(f"source {ROOT}/sizing/gmid.tcl\ngmid::folder {tmp_path}\ngmid::require\n")
    assert result.returncode != 0 and "nfet_01v8_lvt" in result.stderr


def test_require_loads_every_committed_table():
    result = tcl(f"source {ROOT}/sizing/gmid.tcl\ngmid::require\nputs [llength [array names gmid::tables]]\n")
    assert result.returncode == 0, result.stderr
    assert int(result.stdout) >= 14
