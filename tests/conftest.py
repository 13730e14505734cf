# ============================================================================
# conftest.py    shared helpers for the dubtile tests
# ============================================================================

import math
import os
import pathlib
import re
import shutil
import subprocess
import tempfile

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def make_sizes():
    """The tiler sizes, stated once in the Makefile."""
    result = subprocess.run(["make", "-s", "--no-print-directory", "sizes"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise RuntimeError(f"make sizes failed: {result.stderr}")
    return [int(size) for size in result.stdout.split()]


# The layout scripts read the sizes from DT_SIZES, as make passes them
SIZES = make_sizes()
os.environ["DT_SIZES"] = " ".join(str(size) for size in SIZES)


# An expected failure covers a test's own check, never a set-up that could
# not run, such as a missing tool or table, so that one fails outright.
@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    report = outcome.get_result()
    if call.when == "setup" and call.excinfo is not None and hasattr(report, "wasxfail"):
        report.outcome = "failed"
        report.longrepr = f"set-up failed under an expected failure: {call.excinfo.value}"
        del report.wasxfail


def tcl(script, env=None, cwd=None):
    """Run a Tcl script in tclsh and return the completed process."""
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    if env:
        environment.update(env)
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as handle:
        handle.write(script)
    try:
        return subprocess.run(["tclsh", handle.name], text=True, capture_output=True,
                              env=environment, cwd=cwd or ROOT, timeout=600)
    finally:
        os.unlink(handle.name)


@pytest.fixture
def tclsh_on_path():
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh not on PATH")


@pytest.fixture
def simulator():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT unset")


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return CASES


CORNERS = ["tt", "ss_low_hot", "ss_low_cold", "ff_high_cold", "ff_high_hot",
           "sf_low_cold", "fs_low_hot"]
LOW_CORNERS = ["ss_low_hot", "ss_low_cold", "sf_low_cold", "fs_low_hot"]


class Script:
    """A sizing script, sourced before a body of Tcl or run as a program."""

    def __init__(self, path):
        self.path = path

    def tcl(self, body, check=True, timeout=120):
        # A script read from standard input goes on after an error, so it is
        # run from a file instead.
        result = tcl(f"source {{{self.path}}}\n{body}\n")
        if check and result.returncode:
            raise AssertionError(f"tclsh failed: {result.stderr or result.stdout}")
        return result

    def error(self, body):
        """Runs a body that must raise, and returns the error message."""
        result = self.tcl(f"if {{[catch {{{body}}} message]}} {{puts \"ERROR $message\"}} else {{puts OK}}")
        out = result.stdout.strip()
        assert out.startswith("ERROR"), f"expected an error, got: {out}"
        return out

    def program(self, *arguments, env=None):
        environment = dict(os.environ)
        environment.setdefault("PDK_ROOT", "/opt/pdk")
        environment.update(env or {})
        return subprocess.run(["tclsh", str(self.path), *arguments], capture_output=True,
                              text=True, cwd=ROOT, timeout=120, env=environment)

    def rejects(self, folder, arguments, message, env=None, code=2):
        """Runs the program into folder with bad arguments: it must exit with
        code, say message and leave neither output nor scratch behind."""
        out = folder / "out"
        scratch = folder / "scratch"
        result = self.program("--out", str(out), "--scratch", str(scratch), *arguments, env=env)
        assert result.returncode == code, result.stderr
        assert message in result.stderr, result.stderr
        assert not out.exists() and not scratch.exists()


def number(text, what):
    """A finite float from text, or a ValueError naming what it was."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite: {text!r}")
    return value


V_SW = 0.3


def printed_once(text, names):
    """Each name printed exactly once as "name = number" in a run log."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{name} printed {len(found)} times")
        values[name] = number(found[0], name)
    return values


MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile",
         os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")]


def magic(script, root=ROOT, env=None):
    """One layout script of root/layout run by Magic from root."""
    environment = dict(os.environ)
    environment.update(env or {})
    return subprocess.run([*MAGIC, str(root / "layout" / script)], stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, cwd=root, timeout=300, env=environment)


def hand_delay_ps(row):
    """k V_SW C / I_T in ps from an MCML sizing report row, with C the
    extracted-node estimate of the sizing."""
    k = number(row["k"], "k")
    capacitance = number(row["c_node_ff"], "c_node_ff") * 1e-15
    current = number(row["it_ua"], "it_ua") * 1e-6
    return k * V_SW * capacitance / current * 1e12


def typical(rows, tau):
    """The one tt row of an MCML sizing report at a width."""
    matches = [row for row in rows if row["corner"] == "tt" and row["tau_ps"] == tau]
    if len(matches) != 1:
        raise ValueError(f"{len(matches)} rows for tt at {tau} ps")
    return matches[0]


# ----------------------------------------------------------------------------
# Hand and second-simulation windows
# ----------------------------------------------------------------------------

def in_window(measured, reference, low, high):
    """measured / reference inside [low, high]. A figure of the other sign
    gives a negative ratio, so it falls outside."""
    measured = number(measured, "measured figure")
    reference = number(reference, "reference figure")
    if reference == 0:
        raise ValueError("reference figure is zero")
    return low <= measured / reference <= high


KIT_MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/ngspice/sky130.lib.spice"
SPICE_INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def schematic_run(deck, folder, cells):
    """A case deck run by ngspice in folder on the schematics of cells,
    with the kit's ngspice models at tt after its title line."""
    if not KIT_MODELS.exists():
        raise FileNotFoundError(f"no kit models at {KIT_MODELS}")
    lines = deck.read_text().splitlines()
    head = [f".lib {KIT_MODELS} tt"] + [f".include {ROOT / 'netlist' / f'{cell}.spice'}" for cell in cells]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "run.sp").write_text("\n".join([lines[0], *head, *lines[1:]]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder),
                                                  OMP_NUM_THREADS="1"))
    output = result.stdout + result.stderr
    if result.returncode or re.search(r"^\s*Error", output, re.M | re.I):
        raise RuntimeError(f"ngspice failed on {deck.name}: {output[-2000:]}")
    if "Compatibility modes selected: hs a" not in output:
        raise RuntimeError(f"ngspice did not read {folder / '.spiceinit'}")
    return output
