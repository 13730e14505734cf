# ============================================================================
# test_budget.py    supply, tap-limit, headroom and timing budgets
# ============================================================================

import re
import shutil
import subprocess

import pytest

from conftest import ROOT, CASES, tcl

BUDGET = ROOT / "sizing" / "budget.tcl"
CASE = CASES / "budget"
SOURCE = f"source {BUDGET}\n"


def run(tmp_path, restore=None, combiner=None, opamp=None, reference=None, out=None, extra=()):
    out = out or tmp_path / "sizing.rst"
    command = ["tclsh", str(BUDGET),
               "--restore", str(restore or CASE / "restore.tsv"),
               "--combiner", str(combiner or CASE / "combiner.tsv"),
               "--opamp", str(opamp or CASE / "opamp.tsv"),
               "--reference", str(reference or CASE / "reference.tsv"),
               "--out", str(out), *extra]
    return subprocess.run(command, text=True, capture_output=True, timeout=300), out


def edited(tmp_path, name, pattern, replacement, count=1):
    text = (CASE / name).read_text()
    changed, made = re.subn(pattern, replacement, text, count=count, flags=re.M)
    assert made == count
    path = tmp_path / name
    path.write_text(changed)
    return path


def table_rows(text, first):
    """Cells of the list-table rows that start with first."""
    cells = re.findall(r"^   [* ] - (.*)$", text, flags=re.M)
    rows = []
    for index, cell in enumerate(cells):
        if cell == first:
            rows.append(cells[index:index + 4])
    return rows


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_typical_equal_weight_total_by_hand(tmp_path):
    result, out = run(tmp_path)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    # Line 2.021 and replica 0.1263 from the MCML report, op-amp 0.06 and
    # reference 0.04, eight
    # slices of 0.20, 14 gates of 120 fF with 10 fF wiring, less the 100 fF slice load, at 1.5 V and
    # 400 MHz, seven 0.8 mA tails, their 1:16 inputs and the 0.3 load copy.
    # The tails run at the full tap that the supply leaves, printed in 6.1.
    tail = float(re.search(r"each tail carries ([\d.]+) mA at g = 1", text.replace("\n", " ")).group(1))
    assert 0.5 < tail <= 0.8
    hand = 2.021 + 0.1263 + 0.1 + 8 * 0.20 + 14 * 30e-15 * 1.5 * 400e6 * 1e3 + 7 * tail * (1 + 1 / 16) + 0.3
    total = table_rows(text, "total")[0]
    assert abs(float(total[3]) - hand) < 0.006
    gauss = sum([0, 0.0216, 0.4181, 1, 1, 0.4181, 0.0216])
    assert abs(float(total[2]) - (hand - tail * (1 + 1 / 16) * (7 - gauss))) < 0.008


def test_tap_limit_is_just_inside_the_supply_margin(tmp_path):
    script = SOURCE + f"""
set restore [budget::items {CASE / 'restore.tsv'}]
set combiner [budget::items {CASE / 'combiner.tsv'}]
set line [budget::line_rows {ROOT / 'sizing' / 'mcml' / 'report.tsv'}]
set bias {{}}
foreach corner [kit::corner_names] {{dict set bias $corner 0.1}}
set cap [budget::tap_limit $line $restore $combiner $bias]
set input [dict get $cap input_ua]
foreach step {{0 1}} {{
    set scale [expr {{($input + $step) * 16 / 800.0}}]
    set total [dict get [budget::supply $line $restore $combiner $bias [dict get $cap corner] [dict get $cap tau] [lrepeat 7 1.0] $scale] total]
    puts "$step $total"
}}
"""
    result = tcl(script)
    assert result.returncode == 0, result.stderr
    totals = dict(line.split() for line in result.stdout.splitlines())
    assert float(totals["0"]) <= 12 * 0.9 < float(totals["1"])


def test_headroom_and_timing_tables(tmp_path):
    result, out = run(tmp_path)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "The tightest stack is the combiner tail mirror at ss_low_hot, with 100 mV." in text
    # Latency is the stage delay plus the slice latency; fs_low_hot is the
    # last corner of the case and the slowest at 300 ps (150 + 380 ps).
    assert "530 (fs_low_hot)" in text
    assert re.search(r"- 300\n     - 2100\n     - 400\n", text)


def test_stage_headroom_by_hand():
    # The on device carries I_T with its gate at VDD, so its table current at
    # Vgs = VDD - vcs is I_T; the tail's 2 I / gm sits near VCTRL - Vth.
    script = SOURCE + f"""
set line [budget::line_rows {ROOT / 'sizing' / 'mcml' / 'report.tsv'}]
set row [dict get $line ss_low_cold 200]
set cell [mcml::cell]
set h [budget::stage_headroom $cell $row ss_low_cold]
set vcs [dict get $h vcs]
set pair [mcml::size $cell pair]
set tail [mcml::size $cell tail]
set on [gmid::at nfet_01v8_lvt ss_low_cold [dict get $pair w] [dict get $pair l] [expr {{1.3 - $vcs}}] [expr {{1.0 - $vcs}}]]
set bias [gmid::at nfet_01v8_lvt ss_low_cold [dict get $tail w] [dict get $tail l] [dict get $row vctrl_v] $vcs]
puts "[expr {{[dict get $on id] * [dict get $pair fingers]}}] [expr {{1e-6 * [dict get $row it_ua]}}]"
puts "[expr {{$vcs - [dict get $h stage_tail]}}] [expr {{[dict get $row vctrl_v] - [dict get $bias vth]}}]"
"""
    result = tcl(script)
    assert result.returncode == 0, result.stderr
    (carried, current), (saturation, overdrive) = [map(float, line.split()) for line in result.stdout.splitlines()]
    assert abs(carried / current - 1) < 0.02
    assert 0.6 < saturation / overdrive < 1.6


@pytest.mark.parametrize("rows,least,most", [
    ("{{0.2 a} {0.1 b}}", "0.1 b", "0.2 a"),
    ("{{0.1 b} {0.2 a}}", "0.1 b", "0.2 a"),
])
def test_picks_in_both_orders(rows, least, most):
    result = tcl(SOURCE + f"puts [budget::least {{{rows[1:-1]}}}]\nputs [budget::most {{{rows[1:-1]}}}]\n")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [least, most]


def test_generated_part_is_replaced_and_the_rest_kept(tmp_path):
    out = tmp_path / "sizing.rst"
    out.write_text("head\n\n.. generated taps start\nstale weight\n.. generated taps end\n\nmiddle\n\n"
                   ".. generated budget start\nstale figure\n.. generated budget end\n\ntail\n")
    result, _ = run(tmp_path, out=out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.startswith("head\n\n.. generated taps start") and text.endswith("budget end\n\ntail\n")
    assert "taps end\n\nmiddle\n\n.. generated budget start" in text
    assert "stale figure" not in text and "stale weight" not in text
    assert text.count("generated budget start") == 1 and text.count("generated taps start") == 1


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name,pattern,replacement,message", [
    ("restore.tsv", r"^ss_low_hot\tslice_idd_200.*\n", "", "no slice_idd_200 at ss_low_hot"),
    ("restore.tsv", r"^(tt\tlatency_300\t)320", r"\g<1>3e", "not a number"),
    ("restore.tsv", r"^tt\tedge_delay", "nokit\tedge_delay", "unknown corner"),
    ("restore.tsv", r"^all\tgate_load_ff.*\n", "", "no gate_load_ff at all"),
    ("combiner.tsv", r"^(all\tm\t16.*)$", r"\1\n\1", "given twice"),
    ("combiner.tsv", r"^fs_low_hot\theadroom_mirror.*\n", "", "no headroom_mirror at fs_low_hot"),
    ("combiner.tsv", r"^corner\titem", "corner\tname", "no column 'item'"),
    ("opamp.tsv", r"^ff_high_hot\topamp_ma.*\n", "", "no opamp_ma at ff_high_hot"),
    ("reference.tsv", r"^(tt\treference_ma\t)0.040", r"\g<1>nan", "not a number"),
])
def test_garbled_inputs_fail_and_write_nothing(tmp_path, name, pattern, replacement, message):
    path = edited(tmp_path, name, pattern, replacement)
    out = tmp_path / "sizing.rst"
    out.write_text("kept\n")
    result, _ = run(tmp_path, **{name.split(".")[0]: path}, out=out)
    assert result.returncode == 1
    assert message in result.stderr, result.stderr
    assert out.read_text() == "kept\n"
    assert not list(tmp_path.glob("*.part"))


def test_missing_input_fails(tmp_path):
    result, out = run(tmp_path, restore=tmp_path / "none.tsv")
    assert result.returncode == 1 and "no file" in result.stderr
    assert not out.exists()


def test_bad_weights_fail(tmp_path):
    weights = tmp_path / "weights.tsv"
    text = (ROOT / "sizing" / "taps" / "weights.tsv").read_text()
    weights.write_text(text.replace("0.4181", "-0.4181", 1))
    result, out = run(tmp_path, extra=["--taps", str(weights)])
    assert result.returncode == 1 and "non-negative" in result.stderr
    weights.write_text("\n".join(line for line in text.splitlines() if not line.startswith("gauss5\t5\t1.2525\t5.0000\t41.56\t7")))
    result, out = run(tmp_path, extra=["--taps", str(weights)])
    assert result.returncode == 1 and "need 7 weights for gauss5" in result.stderr


def test_one_marker_alone_fails(tmp_path):
    out = tmp_path / "sizing.rst"
    out.write_text("head\n.. generated budget start\n")
    result, _ = run(tmp_path, out=out)
    assert result.returncode == 1 and "one marker of the generated budget part" in result.stderr
    assert out.read_text() == "head\n.. generated budget start\n"


@pytest.mark.parametrize("extra,message", [(["--jobs", "2"], "unknown option"), (["--out"], "needs a value")])
def test_bad_options_fail(tmp_path, extra, message):
    result = subprocess.run(["tclsh", str(BUDGET), *extra], text=True, capture_output=True, timeout=60)
    assert result.returncode == 1 and message in result.stderr


# ----------------------------------------------------------------------------
# Committed document
# ----------------------------------------------------------------------------

def test_committed_document_is_up_to_date(tmp_path):
    document = ROOT / "doc" / "sizing.rst"
    copy = tmp_path / "sizing.rst"
    shutil.copy(document, copy)
    result = subprocess.run(["tclsh", str(BUDGET), "--out", str(copy)], text=True,
                            capture_output=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert copy.read_text() == document.read_text()


def test_band_edge_against_the_numpy_spectrum():
    import sys
    import numpy as np
    sys.path.insert(0, str(ROOT / "checks"))
    import pulse_model
    g = [0, 0, 0, 1, 1, 0, 0]
    result = tcl(SOURCE + f"puts [budget::band_edge {{{' '.join(map(str, g))}}} 300e-12 20.0]\n")
    assert result.returncode == 0, result.stderr
    edge = float(result.stdout)
    frequencies = np.linspace(1e6, 5 / 300e-12, 200001)
    magnitude = pulse_model.analytic_spectrum(g, frequencies * 300e-12)
    expected = frequencies[np.argmax(magnitude >= magnitude.max() / 10)]
    assert abs(edge / expected - 1) < 0.01
    # Shorter pulses move the band up in proportion
    result = tcl(SOURCE + f"puts [budget::band_edge {{{' '.join(map(str, g))}}} 200e-12 20.0]\n")
    assert abs(float(result.stdout) / edge - 1.5) < 0.01


def test_band_edge_rejects_bad_tau():
    result = tcl(SOURCE + "budget::band_edge {0 0 0 1 1 0 0} -3e-10 20.0\n")
    assert result.returncode != 0 and "positive number" in result.stderr


def test_full_tap_follows_a_tap_limit_under_the_design_input(tmp_path):
    path = edited(tmp_path, "restore.tsv", r"^(fs_low_hot\tslice_idd_200\t)\S+", r"\g<1>0.400")
    result, out = run(tmp_path, restore=path)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    limit = re.search(r"I_TAP_MAX is (\d+) uA, set by the supply row", text)
    assert limit and int(limit.group(1)) < 50
    assert f"is\n{limit.group(1)} uA, I_TAP_MAX itself" in text or \
        f"is {limit.group(1)} uA, I_TAP_MAX itself" in text
    top = float(re.search(r"The largest total is ([\d.]+) mA \(equal-weight train, fs_low_hot, 200 ps\)", text).group(1))
    assert top <= 12 * 0.9
    # Vpp scales with the tail: 118.0 mV at 0.8 mA in the case
    vpp = [row for row in table_rows(text, "fs_low_hot") if len(row) == 4 and row[1] == "0.760"]
    assert vpp and abs(float(vpp[0][2]) - 118.0 * int(limit.group(1)) / 50) < 0.1
