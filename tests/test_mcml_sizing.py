# ============================================================================
# test_mcml_sizing.py    MCML sizing program and its outputs
# ============================================================================

from pathlib import Path

import pytest

from conftest import CORNERS, Script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "sizing" / "mcml.tcl"
CASES = ROOT / "tests" / "cases" / "mcml"
OUTPUT = ROOT / "sizing" / "mcml"


pytestmark = pytest.mark.usefixtures("tclsh_on_path")


SIZING = Script(SCRIPT)
tcl, tcl_error, program = SIZING.tcl, SIZING.error, SIZING.program


def read_rows(path):
    lines = [line for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    header = lines[0].split("\t")
    return [dict(zip(header, line.split("\t"))) for line in lines[1:]]


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

# The fake chain interpolates the case curve linearly and counts its runs.
FAKE = f"""
set curve {{}}
foreach row [kit::read_table [kit::read_file {{{CASES / 'curve.tsv'}}}] {{vctrl stage_ps}}] {{
    lappend curve [list [dict get $row vctrl] [dict get $row stage_ps]]
}}
proc fake {{vctrl}} {{
    global curve
    foreach left [lrange $curve 0 end-1] right [lrange $curve 1 end] {{
        lassign $left v0 d0
        lassign $right v1 d1
        if {{$vctrl >= $v0 && $vctrl <= $v1}} {{
            return [expr {{$d0 + ($vctrl - $v0) / ($v1 - $v0) * ($d1 - $d0)}}]
        }}
    }}
    error "fake chain asked for $vctrl V"
}}
"""


def search(target, budget=8):
    result = tcl(FAKE + f"""
set r [mcml::search fake {{}} {target} 0.55 0.9 0.25 {budget}]
puts "[dict get $r status] [dict get $r vctrl] [dict get $r runs] [fake [dict get $r vctrl]]"
puts [dict keys [dict get $r points]]
""")
    first, second = result.stdout.strip().splitlines()
    status, vctrl, runs, delay = first.split()
    return status, float(vctrl), int(runs), float(delay), [float(v) for v in second.split()]


@pytest.mark.parametrize("target", [249.7, 48.3, 150.0, 100.0])
def test_search_converges_inside_the_range(target):
    status, vctrl, runs, delay, _ = search(target)
    assert status == "ok"
    assert 0.55 <= vctrl <= 0.9
    assert abs(delay - target) <= 0.25
    assert runs <= 8


def test_search_flags_a_target_just_past_the_slow_end():
    status, vctrl, _, _, _ = search(250.3)
    assert (status, vctrl) == ("low", 0.55)


def test_search_flags_a_target_just_past_the_fast_end():
    status, vctrl, _, _, _ = search(47.7)
    assert (status, vctrl) == ("high", 0.9)


def test_search_out_of_runs_returns_a_run_point_flagged():
    status, vctrl, runs, _, points = search(150.0, budget=3)
    assert status == "unconverged"
    assert runs == 3
    assert vctrl in points


def test_search_step_on_a_closed_bracket_is_not_called_converged():
    result = tcl("puts [mcml::next {0.55 250 0.9 48 0.7001 151 0.7002 149} 150 0.55 0.9 0.25]")
    assert result.stdout.split()[0] == "stuck"


def test_search_step_rejects_a_garbled_delay():
    message = tcl_error("mcml::next {0.55 250 0.9 oops} 150 0.55 0.9 0.25")
    assert "not a positive number" in message


# ----------------------------------------------------------------------------
# Worst picks
# ----------------------------------------------------------------------------

def picks(order, column, reverse):
    path = CASES / "picks.tsv"
    flip = "set rows [lreverse $rows]" if reverse else ""
    result = tcl(f"""
set rows [kit::read_table [kit::read_file {{{path}}}] {{corner gain}}]
{flip}
puts [dict get [mcml::pick {order} $rows {column}] corner]
""")
    return result.stdout.strip()


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_largest_and_smallest_in_both_orders(reverse):
    assert picks("max", "gain", reverse) == "ff_high_cold"
    assert picks("min", "gain", reverse) == "ss_low_hot"
    assert picks("max", "line", reverse) == "ss_low_hot"
    assert picks("min", "line", reverse) == "ff_high_cold"


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_swing_in_both_orders(reverse):
    path = CASES / "picks.tsv"
    flip = "set rows [lreverse $rows]" if reverse else ""
    result = tcl(f"""
set rows [kit::read_table [kit::read_file {{{path}}}] {{corner}}]
{flip}
lassign [mcml::farthest $rows {{swing_min swing_max}} 0.3] row column value
puts "[dict get $row corner] $column $value"
""")
    assert result.stdout.split() == ["ff_high_cold", "swing_max", "0.331"]


def test_pick_rejects_a_non_number():
    message = tcl_error("mcml::pick max {{corner a gain 0.4} {corner b gain x}} gain")
    assert "not a number" in message


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def figures(case):
    path = CASES / case
    return tcl(f"""
set values [mcml::parse [kit::read_file {{{path}}}] [mcml::names]]
set f [mcml::figures $values 1.5]
foreach key {{stage swing_min swing_max swing_input gain r_ratio loop}} {{
    puts "$key [dict get $f $key]"
}}
""", check=False)


def test_good_output_gives_the_hand_figures():
    result = figures("run_good.log")
    assert result.returncode == 0, result.stderr
    values = dict(line.split() for line in result.stdout.splitlines())
    assert float(values["stage"]) == pytest.approx((0.700e-9 + 0.714e-9) / 2 / 7, rel=1e-6)
    assert float(values["swing_min"]) == pytest.approx(0.301, abs=1e-9)
    assert float(values["swing_max"]) == pytest.approx(0.311, abs=1e-9)
    assert float(values["swing_input"]) == pytest.approx(0.320, abs=1e-9)
    assert float(values["gain"]) == pytest.approx(1.6e-4 / (4.2e-5 / 0.3 + 1.0e-4), rel=1e-6)
    assert float(values["r_ratio"]) == pytest.approx(
        (1 / (4.2e-5 / 0.3 + 1.0e-4)) / (0.3 / 9.0e-5), rel=1e-6)
    assert values["loop"] == "ok"


@pytest.mark.parametrize("case, text", [
    ("run_missing.log", "no value for fall_9"),
    ("run_garbled.log", "op_it is not a number"),
    ("run_empty.log", "rise_9 is not a number"),
    ("run_twice.log", "op_vbp is printed 2 times"),
])
def test_bad_output_fails(case, text):
    result = figures(case)
    assert result.returncode != 0
    assert text in result.stderr


def test_missing_output_file_fails():
    message = tcl_error(f"kit::read_file {{{CASES / 'no_such_run.log'}}}")
    assert "no file" in message


# ----------------------------------------------------------------------------
# Options and writing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, text", [
    (["--corner", "nowhere"], "unknown corner 'nowhere'"),
    (["--corner", "tt,"], "empty corner name"),
    (["--kit", "nokit"], "unknown kit 'nokit'"),
    (["--jobs", "4"], "--jobs must be a whole number from 1 to 3"),
    (["--jobs", "two"], "--jobs must be a whole number"),
    (["--frob"], "unknown option '--frob'"),
    (["--out"], "option --out needs a value"),
])
def test_bad_options_fail_and_write_nothing(tmp_path, arguments, text):
    out = tmp_path / "out"
    scratch = tmp_path / "scratch"
    result = program(*arguments, "--out", str(out), "--scratch", str(scratch)) \
        if arguments[-1] != "--out" else program(*arguments)
    assert result.returncode == 2
    assert text in result.stderr
    assert not out.exists() and not scratch.exists()


def test_commit_leaves_no_part_files(tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("a file where a folder is wanted\n")
    good = tmp_path / "good.tsv"
    message = tcl_error(f"kit::commit [dict create {{{good}}} a {{{blocker / 'x.tsv'}}} b]")
    assert "ERROR" in message
    assert sorted(p.name for p in tmp_path.iterdir()) == ["blocker"]


# ----------------------------------------------------------------------------
# Run limits
# ----------------------------------------------------------------------------

def flags(swing=0.30, vbp=0.8, total=0.02, corner="tt"):
    result = tcl(f"puts [mcml::limit_flags {{corner {corner} swing_min {swing} vbp {vbp} total {total}}}]")
    return result.stdout.split()


@pytest.mark.parametrize("settings, flag", [
    ({"swing": 0.2699}, "swing_low"),
    ({"vbp": 1.3001}, "vbp_reach"),
    ({"vbp": 1.6001, "corner": "ff_high_hot"}, "vbp_reach"),
    ({"vbp": 0.1999}, "vbp_floor"),
    ({"total": 0.02501}, "sigma"),
])
def test_a_run_just_past_a_limit_is_flagged(settings, flag):
    assert flags(**settings) == [flag]


@pytest.mark.parametrize("settings", [
    {"swing": 0.2701}, {"vbp": 1.2999}, {"vbp": 1.5999, "corner": "ff_high_hot"},
    {"vbp": 0.2001}, {"total": 0.02499},
])
def test_a_run_just_inside_every_limit_is_not_flagged(settings):
    assert flags(**settings) == []


def test_limit_flags_reject_a_garbled_row():
    assert "column 'vbp'" in tcl_error("mcml::limit_flags {corner tt swing_min 0.3 vbp x total 0.02}")
    assert "column 'total'" in tcl_error("mcml::limit_flags {corner tt swing_min 0.3 vbp 0.8}")
    assert "unknown corner" in tcl_error(
        "mcml::limit_flags {corner nowhere swing_min 0.3 vbp 0.8 total 0.02}")


# The highest VBP is judged by its room under its own supply, so a lower VBP
# at 1.3 V can be the tighter one.
@pytest.mark.parametrize("reverse", [False, True])
def test_tightest_vbp_in_both_orders(reverse):
    rows = "{corner ff_high_hot vbp 1.45} {corner ss_low_cold vbp 1.20} {corner tt vbp 1.30}"
    flip = "set rows [lreverse $rows]" if reverse else ""
    result = tcl(f"set rows {{{rows}}}\n{flip}\nset row [mcml::tightest $rows]\n"
                 "puts \"[dict get $row corner] [format %.2f [dict get $row room]]\"")
    assert result.stdout.split() == ["ss_low_cold", "0.10"]


def test_tightest_rejects_a_garbled_vbp():
    assert "not a number" in tcl_error("mcml::tightest {{corner tt vbp high}}")


# ----------------------------------------------------------------------------
# Joint sizing pieces
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("width, fingers", [(7.3, 2), (7.31, 4), (14.6, 4), (14.61, 6), (0.5, 2)])
def test_load_fingers_keep_a_finger_within_its_limit(width, fingers):
    assert int(tcl(f"puts [mcml::load_fingers {width}]").stdout) == fingers


def test_poly_resistance_follows_the_line_through_both_lengths():
    row = "{poly_l 14 r_poly 6000 r_poly2 11600}"
    values = [float(tcl(f"puts [mcml::poly_resistance {row} {length}]").stdout)
              for length in (14, 28, 15.5)]
    assert values == pytest.approx([6000, 11600, 6600])


def test_poly_resistance_rejects_a_row_without_its_second_length():
    assert "r_poly2" in tcl_error("mcml::poly_resistance {poly_l 14 r_poly 6000} 15")


def test_resized_cell_rebuilds_each_side_and_keeps_the_rest():
    result = tcl("""
set cell [mcml::resized [mcml::cell] {load {fingers 3 w 2 l 0.9} poly {fingers 1 w 0.69 l 20}}]
foreach role {load poly pair} {
    set s [mcml::size $cell $role]
    puts "$role [dict get $s fingers] [expr {[dict exists $s w] ? [dict get $s w] : "-"}] [dict get $s l]"
}
puts [llength [mcml::devices $cell load OUTP]]
""")
    lines = result.stdout.splitlines()
    assert lines[0] == "load 3 2 0.9"
    assert lines[1] == "poly 1 - 20"
    pair = netlist_sizes()["pair"]
    assert lines[2] == f"pair {pair[1]} {pair[2]} {pair[3]}"
    assert lines[3] == "3"


def test_size_key_ignores_the_poly_width():
    result = tcl("puts [mcml::size_key {model res_high_po_0p69 fingers 1 w 0.69 l 14}]\n"
                 "puts [mcml::size_key {model res_high_po_0p69 fingers 1 l 14}]\n"
                 "puts [mcml::size_key {model pfet_01v8_lvt fingers 4 w 2.5 l 0.8}]")
    assert result.stdout.splitlines() == ["1 14", "1 14", "4 0.8 2.5"]


# A current under the PMOS's zero-gate leakage leaves it off with VBP at the
# supply; one over its full-gate current puts VBP at the bottom of the table.
@pytest.mark.parametrize("current, vbp", [(1e-15, 1.5), (1.0, 0.0)])
def test_load_point_ends(current, vbp):
    result = tcl(f"puts [format %.3f [dict get [mcml::load_point [mcml::cell] tt {current}] vbp]]")
    assert float(result.stdout) == pytest.approx(vbp, abs=1e-3)


# ----------------------------------------------------------------------------
# Hand check against one real run
# ----------------------------------------------------------------------------

# The delay factor k of an MCML stage lies between 0.7 and 1, so a chain that
# disagrees with k V_SW C / I_T by a factor of 2 either way falls outside.
@pytest.mark.usefixtures("simulator")
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the 4 x 2.5/0.8 load sits in triode at 0.74 V and adds"
                   " its Cgd to the output, so the schematic C is 56.5 fF, past the 50 fF window")
def test_chain_delay_matches_the_hand_formula(tmp_path):
    folder = tmp_path / "tt"
    result = tcl(f"""
set cell [mcml::cell]
set text [kit::ngspice {{{folder}}} [mcml::deck tt 0.74 $cell]]
set f [mcml::figures [mcml::parse $text [mcml::names]] 1.5]
set c [dict get [mcml::capacitance tt $cell [dict get $f vcs] [dict get $f vbp]] schematic]
puts "[dict get $f stage] [dict get $f it] $c [dict get $f swing_min] [dict get $f loop]"
""")
    stage, current, capacitance, swing, loop = result.stdout.split()
    stage, current, capacitance = float(stage), float(current), float(capacitance)
    assert loop == "ok"
    assert 30e-15 < capacitance < 50e-15
    hand = 0.3 * capacitance / float(current)
    assert 0.65 <= stage / hand <= 1.05
    assert float(swing) > 0.27


# ----------------------------------------------------------------------------
# Committed outputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["report.tsv", "seeds.tsv", "sizes.tsv", "summary.txt"])
def test_outputs_name_their_generator(name):
    text = (OUTPUT / name).read_text()
    assert "sizing/mcml.tcl" in "\n".join(text.splitlines()[:3])


def test_seeds_cover_every_corner_and_width():
    rows = read_rows(OUTPUT / "seeds.tsv")
    assert sorted((row["corner"], row["tau_ps"]) for row in rows) == \
        sorted((corner, tau) for corner in CORNERS for tau in ("200", "300"))
    for row in rows:
        assert 0.55 <= float(row["vctrl"]) <= 0.9


def netlist_sizes():
    result = tcl("""
foreach role {tail pair poly load cap dummy} {
    set s [mcml::size [mcml::cell] $role]
    set w [expr {[dict exists $s w] ? [dict get $s w] : "-"}]
    puts "$role sky130_fd_pr__[dict get $s model] [dict get $s fingers] $w [dict get $s l]"
}
""")
    return {line.split()[0]: line.split()[1:] for line in result.stdout.splitlines()}


def size_cases():
    path = OUTPUT / "sizes.tsv"
    if not path.exists():
        return [pytest.param(None, id="missing")]
    cases = []
    for row in read_rows(path):
        marks = []
        if row["holds"] != "yes":
            marks.append(pytest.mark.xfail(
                strict=True, reason=f"hand sizing wants {row['fingers']} x {row['w']}/{row['l']}"
                f" for the {row['role']}, netlist has {row['netlist']}"))
        cases.append(pytest.param(row, marks=marks, id=row["role"]))
    return cases or [pytest.param(None, id="empty")]


@pytest.mark.parametrize("row", size_cases())
def test_netlist_holds_the_chosen_sizes(row):
    if row is None:
        pytest.fail("sizing/mcml/sizes.tsv is missing or holds no row, run make sizing")
    model, fingers, width, length = netlist_sizes()[row["role"]]
    assert model == row["model"]
    assert int(fingers) == int(row["fingers"])
    if row["role"] != "poly":
        assert float(width) == pytest.approx(float(row["w"]))
    assert float(length) == pytest.approx(float(row["l"]))


def report_rows():
    return read_rows(OUTPUT / "report.tsv")


def test_report_holds_swing_sigma_and_vbp_reach():
    vdd = {"tt": 1.5, "ss_low_hot": 1.3, "ss_low_cold": 1.3, "ff_high_cold": 1.8,
           "ff_high_hot": 1.8, "sf_low_cold": 1.3, "fs_low_hot": 1.3}
    rows = report_rows()
    assert len(rows) == 14
    for row in rows:
        assert float(row["swing_min_mv"]) >= 270, row["corner"]
        assert float(row["sigma_pct"]) <= 2.5, row["corner"]
        assert float(row["vbp_v"]) <= vdd[row["corner"]] - 0.2, row["corner"]


@pytest.mark.xfail(strict=True, reason="ss_low_hot at 200 ps holds VBP at 58 mV, under the"
                   " 0.2 V floor that the load's drive rule assumes")
def test_report_has_no_flagged_row():
    assert [row["corner"] + " " + row["tau_ps"] for row in report_rows()
            if row["flag"] != "ok"] == []


@pytest.mark.xfail(strict=True, reason="the joint sizing grows the load, pair and poly pass on"
                   " pass until the pair cannot switch ss_low_hot, so the netlist holds no settled point")
def test_joint_sizing_settles_on_the_netlist():
    text = (OUTPUT / "summary.txt").read_text()
    assert "every size holds" in text
    assert "The joint sizing settled" in text
