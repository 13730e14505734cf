# ============================================================================
# test_mcml_sizing.py    MCML sizing program and its outputs
# ============================================================================

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "sizing" / "mcml.tcl"
CASES = ROOT / "tests" / "cases" / "mcml"
OUTPUT = ROOT / "sizing" / "mcml"
CORNERS = ["tt", "ss_low_hot", "ss_low_cold", "ff_high_cold", "ff_high_hot",
           "sf_low_cold", "fs_low_hot"]

pytestmark = pytest.mark.skipif(shutil.which("tclsh") is None, reason="tclsh is not installed")


def tcl(body, check=True):
    # A script read from standard input goes on after an error, so it is
    # run from a file instead.
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as handle:
        handle.write(f"source {{{SCRIPT}}}\n{body}\n")
    try:
        result = subprocess.run(["tclsh", handle.name], capture_output=True, text=True,
                                cwd=ROOT, timeout=120)
    finally:
        os.unlink(handle.name)
    if check and result.returncode:
        raise AssertionError(f"tclsh failed: {result.stderr or result.stdout}")
    return result


def tcl_error(body):
    """Runs a body that must raise, and returns the error message."""
    result = tcl(f"if {{[catch {{{body}}} message]}} {{puts \"ERROR $message\"}} else {{puts OK}}")
    out = result.stdout.strip()
    assert out.startswith("ERROR"), f"expected an error, got: {out}"
    return out


def program(*arguments):
    return subprocess.run(["tclsh", str(SCRIPT), *arguments], capture_output=True,
                          text=True, cwd=ROOT, timeout=120)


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
foreach row [mcml::read_table [mcml::read_text {{{CASES / 'curve.tsv'}}}] {{vctrl stage_ps}}] {{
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
set rows [mcml::read_table [mcml::read_text {{{path}}}] {{corner gain}}]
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
set rows [mcml::read_table [mcml::read_text {{{path}}}] {{corner}}]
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
set values [mcml::parse [mcml::read_text {{{path}}}] [mcml::names]]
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
    message = tcl_error(f"mcml::read_text {{{CASES / 'no_such_run.log'}}}")
    assert "no file" in message


# ----------------------------------------------------------------------------
# Options and writing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, text", [
    (["--corner", "nowhere"], "unknown corner 'nowhere'"),
    (["--corner", "tt,"], "empty corner name"),
    (["--kit", "nokit"], "unknown kit 'nokit'"),
    (["--jobs", "4"], "--jobs must be an integer from 1 to 3"),
    (["--jobs", "two"], "--jobs must be an integer"),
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
    message = tcl_error(f"mcml::commit [dict create {{{good}}} a {{{blocker / 'x.tsv'}}} b]")
    assert "ERROR" in message
    assert sorted(p.name for p in tmp_path.iterdir()) == ["blocker"]


# ----------------------------------------------------------------------------
# Hand check against one real run
# ----------------------------------------------------------------------------

# The delay factor k of an MCML stage lies between 0.7 and 1, so a chain that
# disagrees with k V_SW C / I_T by a factor of 2 either way falls outside.
@pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                    reason="ngspice or PDK_ROOT is missing")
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
        return [pytest.param(None, marks=pytest.mark.skip(reason="no sizes.tsv"))]
    cases = []
    for row in read_rows(path):
        marks = []
        if row["holds"] != "yes":
            marks.append(pytest.mark.xfail(
                strict=True, reason=f"hand sizing wants {row['fingers']} x {row['w']}/{row['l']}"
                f" for the {row['role']}, netlist has {row['netlist']}"))
        cases.append(pytest.param(row, marks=marks, id=row["role"]))
    return cases


@pytest.mark.parametrize("row", size_cases())
def test_netlist_holds_the_chosen_sizes(row):
    model, fingers, width, length = netlist_sizes()[row["role"]]
    assert model == row["model"]
    assert int(fingers) == int(row["fingers"])
    if row["role"] != "poly":
        assert float(width) == pytest.approx(float(row["w"]))
    assert float(length) == pytest.approx(float(row["l"]))
