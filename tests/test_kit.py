# ============================================================================
# test_kit.py    corner table, model header and output reader
# ============================================================================

import tomllib

from conftest import ROOT, CASES, tcl

SOURCE = f"source {ROOT}/sizing/kit.tcl\n"


def locked_corners():
    with open(ROOT / "signoff" / "dubtile.limits.toml", "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def test_corners_match_locked_table():
    result = tcl(SOURCE + "foreach c [kit::corner_names] {puts \"$c [kit::corner $c]\"}\n")
    assert result.returncode == 0, result.stderr
    table = {}
    for line in result.stdout.splitlines():
        name, *pairs = line.split()
        table[name] = dict(zip(pairs[::2], pairs[1::2]))
    locked = locked_corners()
    assert sorted(table) == sorted(locked)
    for name, corner in locked.items():
        assert table[name]["process"] == corner["process"]
        assert float(table[name]["vdd"]) == corner["vdd"]
        assert float(table[name]["temp"]) == corner["temp"]
        assert table[name]["res"] == corner.get("res", "nom")
        assert table[name]["cap"] == corner.get("cap", "nom")


def test_unknown_corner_fails():
    result = tcl(SOURCE + "kit::corner tt_hot\n")
    assert result.returncode != 0
    assert "unknown corner" in result.stderr


def test_header_swaps_passive_corner():
    result = tcl(SOURCE + "puts [kit::header ss_low_hot]\n")
    assert result.returncode == 0, result.stderr
    assert "res_high" in result.stdout and "res_nom" not in result.stdout
    assert ".temp 125" in result.stdout


def test_header_of_typical_corner_keeps_nominal():
    result = tcl(SOURCE + "puts [kit::header tt]\n")
    assert result.returncode == 0, result.stderr
    assert ".temp 27" in result.stdout and "res_high" not in result.stdout


def test_header_for_point_off_the_table():
    result = tcl(SOURCE + "puts [kit::header_for {process fs vdd 1.8 temp -40}]\n")
    assert result.returncode == 0, result.stderr
    assert ".temp -40" in result.stdout and ".param vdd=1.8" in result.stdout
    assert "res_nom" in result.stdout or "res_typical" in result.stdout


def test_header_for_rejects_bad_points():
    for point, text in [("{process nokit vdd 1.5 temp 27}", "unknown process"),
                        ("{process tt vdd 1.5}", "has no temp"),
                        ("{process tt vdd 1,5 temp 27}", "not a number"),
                        ("{process tt vdd 1.5 temp 27 res hot}", "unknown res corner")]:
        result = tcl(SOURCE + f"kit::header_for {point}\n")
        assert result.returncode != 0, point
        assert text in result.stderr, (point, result.stderr)


def test_matrix_has_twenty_points():
    result = tcl(SOURCE + "foreach {n p} [kit::matrix] {puts \"$n $p\"}\n")
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in result.stdout.splitlines()]
    assert len(rows) == 20
    assert {(r[2], r[4], r[6]) for r in rows} == {
        (p, v, t) for p in ("tt", "ss", "ff", "sf", "fs") for v in ("1.3", "1.8") for t in ("-40", "125")}
    assert ["fs_1v8_m40", "process", "fs", "vdd", "1.8", "temp", "-40", "res", "nom", "cap", "nom"] in rows


def test_missing_kit_fails():
    result = tcl(SOURCE + "puts [kit::header tt]\n", env={"PDK_ROOT": str(CASES / "kit" / "nokit")})
    assert result.returncode != 0
    assert "model library not found" in result.stderr


def test_values_read_and_reject():
    good = tcl(SOURCE + "puts [kit::values {delay = 1.25e-10\nswing = 0.3} {delay swing}]\n")
    assert good.returncode == 0, good.stderr
    assert good.stdout.split() == ["delay", "1.25e-10", "swing", "0.3"]
    missing = tcl(SOURCE + "kit::values {delay = 1e-10} {delay swing}\n")
    assert missing.returncode != 0 and "no value for swing" in missing.stderr
    garbled = tcl(SOURCE + "kit::values {delay = failed} {delay}\n")
    assert garbled.returncode != 0 and "not a number" in garbled.stderr


def test_pool_runs_every_job():
    script = SOURCE + ('puts [kit::pool test 2 [list '
                       '[list one [list [info nameofexecutable] << {puts first}]] '
                       '[list two [list [info nameofexecutable] << {puts second}]]]]\n')
    result = tcl(script)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.split("\n")
    assert sorted(lines[:2]) == ["first", "second"]
    assert lines[2].strip() == "{} 0"


def test_pool_stops_after_a_failure():
    script = SOURCE + ('puts [kit::pool test 1 [list '
                       '[list bad [list [info nameofexecutable] << {exit 3}]] '
                       '[list later [list [info nameofexecutable] << {puts later}]]]]\n')
    result = tcl(script)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "bad 1"
    assert "test: bad failed" in result.stderr


def test_pool_rejects_a_bad_limit():
    for limit in ("0", "two"):
        result = tcl(SOURCE + f"kit::pool test {limit} {{}}\n")
        assert result.returncode != 0
        assert "job limit" in result.stderr


def test_values_reject_what_tcl_would_take():
    for text in ("delay = nan", "delay = inf", "delay = 0x10", "delay = 1e-10 s", "delay ="):
        result = tcl(SOURCE + f"kit::values {{{text}}} {{delay}}\n")
        assert result.returncode != 0 and "not a number" in result.stderr, text


def test_values_reject_a_repeated_name():
    result = tcl(SOURCE + "kit::values {delay = 1e-10\ndelay = 2e-10} {delay}\n")
    assert result.returncode != 0 and "printed 2 times" in result.stderr


def test_values_after_a_prefix():
    text = "delay = 5\nvalue delay = 1e-10"
    result = tcl(SOURCE + f"puts [kit::values {{{text}}} {{delay}} {{value\\s+}}]\n")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["delay", "1e-10"]


def test_read_file_names_a_missing_file():
    result = tcl(SOURCE + f"kit::read_file {{{CASES / 'kit' / 'no_such_file.txt'}}}\n")
    assert result.returncode != 0 and "no file" in result.stderr


def test_matching_reads_named_constants_and_rejects_unknown_ones():
    good = tcl(SOURCE + "puts [dict get [kit::matching {nfet sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt}] nfet]\n")
    assert good.returncode == 0, good.stderr
    assert 1e-3 < float(good.stdout) < 0.1
    bad = tcl(SOURCE + "kit::matching {x sw_mm_vth0_nokit_device}\n")
    assert bad.returncode != 0 and "no matching constant sw_mm_vth0_nokit_device" in bad.stderr
