# ============================================================================
# test_sizes.py    tiler sizes and cell lists stated once
# ============================================================================

import os
import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import MAGIC, ROOT, SIZES, magic

GENERATOR = ROOT / "signoff" / "cells.tcl"
COMMITTED = ROOT / "signoff" / "cells.toml"


def make(*arguments):
    return subprocess.run(["make", "-s", "--no-print-directory", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def make_list(name):
    result = make(f"--eval=print-list: ; @echo $({name})", "print-list")
    assert result.returncode == 0, result.stderr
    return result.stdout.split()


def generate(out, *arguments, cwd=ROOT):
    return subprocess.run(["tclsh", str(GENERATOR), str(out), *arguments], cwd=cwd,
                          capture_output=True, text=True, timeout=60)


GOOD = ["dt_mcml dt_pair", "dt_pair_strip", "dt_guard_ring", "mirror line", "1 2 3", "dt_taps_7"]


# ----------------------------------------------------------------------------
# Generated stanzas
# ----------------------------------------------------------------------------

def test_committed_stanzas_equal_a_fresh_generation(tmp_path):
    out = tmp_path / "cells.toml"
    result = make(f"CELLS={out}", str(out))
    assert result.returncode == 0, result.stderr
    assert out.read_text() == COMMITTED.read_text(), "signoff/cells.toml is stale, run make cells"


def test_stanzas_follow_the_make_lists():
    config = tomllib.loads(COMMITTED.read_text())
    leaves = make_list("LEAVES") + make_list("RINGED")
    assert config["library"]["cells"] == leaves
    names = [cell["name"] for cell in config["cell"]]
    for tiler in make_list("TILERS"):
        assert [name for name in names if re.fullmatch(rf"dt_{tiler}_\d+", name)] == \
            [f"dt_{tiler}_{size}" for size in SIZES]
        assert f"dt_{tiler}_N_strip" in names
    for cell in make_list("STRIPS") + make_list("GUARDS") + make_list("BLOCKS"):
        assert cell in names


def test_configuration_includes_the_stanzas():
    config = tomllib.loads((ROOT / "signoff" / "dubtile.toml").read_text())
    assert "signoff/cells.toml" in config["include"]
    assert "cell" not in config and "library" not in config


def test_generator_reads_ports_from_the_netlists(tmp_path):
    out = tmp_path / "cells.toml"
    result = generate(out, *GOOD)
    assert result.returncode == 0, result.stderr
    config = tomllib.loads(out.read_text())
    ports = {cell["name"]: cell.get("ports") for cell in config["cell"]}
    assert ports["dt_pair"] == "DC DCB C CB TAIL VSS"
    assert ports["dt_taps_7"].startswith("OUTP OUTN C1 ") and ports["dt_taps_7"].endswith(" I7 VSS")
    assert [name for name in ports if name.startswith("dt_line_")] == \
        ["dt_line_1", "dt_line_2", "dt_line_3", "dt_line_N_strip"]


def test_generator_refuses_bad_input_and_writes_nothing(tmp_path):
    out = tmp_path / "cells.toml"
    cases = [
        (GOOD[:5], "expected OUT LEAVES"),
        ([*GOOD[:4], "1 3 2", GOOD[5]], "sizes must be whole numbers rising"),
        ([*GOOD[:4], "0 1", GOOD[5]], "sizes must be whole numbers rising"),
        ([*GOOD[:4], "1 x", GOOD[5]], "sizes must be whole numbers rising"),
        (["", *GOOD[1:]], "no leaves given"),
        (["dt_Pair", *GOOD[1:]], "is not a cell or tiler name"),
        (["dt_nocell", *GOOD[1:]], "netlist/dt_nocell.spice is missing"),
    ]
    for arguments, message in cases:
        result = generate(out, *arguments)
        assert result.returncode == 1, arguments
        assert message in result.stderr, (arguments, result.stderr)
        assert not out.exists() and not (tmp_path / "cells.toml.tmp").exists()


def test_generator_refuses_a_netlist_without_its_subcircuit(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "netlist").mkdir()
    shutil.copy(GENERATOR, tmp_path / "signoff")
    (tmp_path / "netlist" / "dt_mcml.spice").write_text(".subckt dt_other A B\n.ends\n")
    out = tmp_path / "cells.toml"
    result = subprocess.run(["tclsh", "signoff/cells.tcl", str(out), "dt_mcml", *GOOD[1:]],
                            cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "has no subcircuit dt_mcml" in result.stderr
    assert not out.exists()


# ----------------------------------------------------------------------------
# Sizes passed to the scripts
# ----------------------------------------------------------------------------

def project_copy(folder):
    shutil.copytree(ROOT / "layout", folder / "layout")
    shutil.copytree(ROOT / "netlist", folder / "netlist")
    shutil.copytree(ROOT / "mag", folder / "mag")
    return folder


def test_tiler_without_sizes_fails(tmp_path):
    root = project_copy(tmp_path / "project")
    environment = {key: value for key, value in os.environ.items() if key != "DT_SIZES"}
    out = tmp_path / "out"
    command = [*MAGIC, str(root / "layout" / "tilers" / "dt_mirror_N.tcl")]
    result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True, cwd=root,
                            timeout=120, env=dict(environment, MIRROR=f"2 {out}"))
    assert result.returncode == 1
    assert "DT_SIZES is not set" in result.stderr
    assert not out.exists()


def test_tiler_refuses_a_size_that_make_does_not_list(tmp_path):
    root = project_copy(tmp_path / "project")
    out = tmp_path / "out"
    result = magic("tilers/dt_mirror_N.tcl", root, {"MIRROR": f"3 {out}", "DT_SIZES": "1 2 4"})
    assert result.returncode == 1
    assert "size 3 is outside" in result.stderr
    assert not out.exists()
    result = magic("tilers/dt_mirror_N.tcl", root, {"MIRROR": f"2 {out}", "DT_SIZES": "1 3 2"})
    assert result.returncode == 1
    assert "is not a rising list" in result.stderr
    assert not out.exists()


def test_strip_holds_exactly_the_sizes_it_is_given(tmp_path):
    root = project_copy(tmp_path / "project")
    sizes = {"DT_SIZES": "1 2"}
    for size in (1, 2):
        result = magic("tilers/dt_mirror_N.tcl", root, {"MIRROR": str(size), **sizes})
        assert result.returncode == 0, result.stderr
    result = magic("tilers/dt_mirror_N_strip.tcl", root, sizes)
    assert result.returncode == 0, result.stderr
    spice = (root / "build" / "strips" / "dt_mirror_N_strip.spice").read_text()
    assert re.search(r"^\.subckt dt_mirror_N_strip A1_OUT A1_IN B1_OUT B1_IN A2_OUT A2_IN B2_OUT B2_IN VSS$",
                     spice, re.M), spice
    assert re.findall(r"^X\S+ .*$", spice, re.M) == [
        "XA1 A1_OUT A1_IN VSS dt_mirror_1", "XB1 B1_OUT B1_IN VSS dt_mirror_1",
        "XA2 A2_OUT A2_IN VSS dt_mirror_2", "XB2 B2_OUT B2_IN VSS dt_mirror_2"]
    layout = (root / "build" / "strips" / "dt_mirror_N_strip.mag").read_text()
    labels = re.findall(r"^rlabel \S+ .* (\S+)$", layout, re.M)
    assert labels == ["A1_OUT", "A1_IN", "B1_OUT", "B1_IN", "A2_OUT", "A2_IN", "B2_OUT", "B2_IN", "VSS"]


@pytest.mark.parametrize("tiler", ["line", "mirror", "combiner"])
def test_strip_refuses_a_cell_off_its_origin(tmp_path, tiler):
    root = project_copy(tmp_path / "project")
    folder = root / "build" / f"{tiler}s"
    folder.mkdir(parents=True)
    built = ROOT / "build" / f"{tiler}s" / f"dt_{tiler}_1.mag"
    assert built.exists(), f"{built} is missing, run make first"
    text = built.read_text()
    assert text.count("\n<< labels >>\n") == 1, f"{built} has no labels section"
    (folder / built.name).write_text(
        text.replace("\n<< labels >>\n", "\n<< metal1 >>\nrect -100 0 -50 50\n<< labels >>\n"))
    result = magic(f"tilers/dt_{tiler}_N_strip.tcl", root, {"DT_SIZES": "1"})
    assert result.returncode == 1
    assert f"dt_{tiler}_1 does not start at its origin" in result.stderr, result.stderr
    assert not (root / "build" / "strips").exists()
