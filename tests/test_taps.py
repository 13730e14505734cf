# ============================================================================
# test_taps.py    tap weights in Tcl against the numpy pulse model
# ============================================================================

import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import nnls

from conftest import ROOT, tcl

sys.path.insert(0, str(ROOT / "checks"))
import pulse_model  # noqa: E402

SOURCE = f"source {ROOT}/sizing/taps.tcl\n"
TAPS = ROOT / "sizing" / "taps.tcl"


def tcl_fit(order, sigma="", offset="", limit=None):
    script = SOURCE
    if limit is not None:
        script += f"set taps::residual_limit {limit}\n"
    script += f"set f [taps::fit {order} {{{sigma}}} {{{offset}}}]\n"
    script += "puts \"[dict get $f sigma] [dict get $f offset] [dict get $f residual]\"\n"
    script += "puts [dict get $f weights]\n"
    result = tcl(script)
    if result.returncode:
        return None, result.stderr
    first, second = result.stdout.splitlines()
    sigma, offset, residual = map(float, first.split())
    return {"sigma": sigma, "offset": offset, "residual": residual,
            "weights": np.array([float(g) for g in second.split()])}, ""


# ----------------------------------------------------------------------------
# Tcl against numpy
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["monocycle", "gauss5"])
def test_tcl_and_numpy_agree_within_one_percent(name):
    order = pulse_model.TARGETS[name]
    own, message = tcl_fit(order)
    assert own is not None, message
    model = pulse_model.tap_weights(order)
    assert np.max(np.abs(own["weights"] - model["weights"])) < 0.01
    assert abs(own["sigma"] / model["sigma"] - 1) < 0.01
    assert abs(own["offset"] / model["offset"] - 1) < 0.01
    assert abs(own["residual"] / model["residual"] - 1) < 0.01


def test_monocycle_is_two_taps_at_the_plan_sigma():
    fit = pulse_model.tap_weights(1)
    assert np.allclose(fit["weights"], [0, 0, 0, 1, 1, 0, 0], atol=0.001)
    assert abs(1 / fit["sigma"] / 2.16 - 1) < 0.01


def test_gauss5_is_symmetric_with_six_taps():
    fit = pulse_model.tap_weights(5)
    g = fit["weights"]
    assert g[0] < 0.001
    assert np.allclose(g[1:4], g[:3:-1], atol=0.001)
    assert 0.40 < g[2] < 0.44 and 0.015 < g[1] < 0.03
    assert abs(1 / fit["sigma"] / 1.26 - 1) < 0.01


def test_monocycle_by_hand():
    # Centre on the slot 4 / slot 5 edge: slot 4 holds G(0) - G(-tau) of the
    # first derivative, slot 3 the rest of the rising side, which the
    # negative sign of slot 3 cannot take.
    sigma = 1 / 2.16
    edge = np.exp(-1 / (2 * sigma ** 2))
    fit = pulse_model.tap_weights(1, sigma, 5.0)
    assert abs(fit["weights"][3] - 1) < 1e-9 and abs(fit["weights"][4] - 1) < 1e-9
    kept = 2 * (1 - edge) ** 2 * sigma ** 2
    residual = np.sqrt(1 - kept / (np.sqrt(np.pi) / 2 * sigma))
    assert abs(fit["residual"] - residual) < 0.002


# ----------------------------------------------------------------------------
# Fits that must fail
# ----------------------------------------------------------------------------

def test_target_that_no_weight_set_fits():
    # The same monocycle centred on the slot 3 / slot 4 edge needs a positive
    # slot 3 and a negative slot 4, the opposite of the sign pattern.
    own, message = tcl_fit(1, 0.4626, 4.0)
    assert own is None and "no weight set fits" in message
    with pytest.raises(ValueError, match="no weight set fits"):
        pulse_model.tap_weights(1, 0.4626, 4.0)


def test_residual_limit_just_past():
    own, message = tcl_fit(1, 0.46258, 5.0, limit=0.3847)
    assert own is None and "no weight set fits" in message
    own, message = tcl_fit(1, 0.46258, 5.0, limit=0.3849)
    assert own is not None, message
    with pytest.raises(ValueError):
        pulse_model.tap_weights(1, 0.46258, 5.0, limit=0.3847)
    assert pulse_model.tap_weights(1, 0.46258, 5.0, limit=0.3849)["weights"][3] == 1


@pytest.mark.parametrize("arguments,text", [
    (["--order", "x"], "whole number"),
    (["--order", "0"], "whole number"),
    (["--order", "12"], "whole number"),
    (["--order", "2.5"], "whole number"),
    (["--target", "triangle"], "unknown target"),
    (["--target", "gauss5", "--sigma", "abc"], "must be a number"),
    (["--target", "gauss5", "--sigma", "-0.5"], "must be positive"),
    (["--target", "gauss5", "--offset", "nan"], "must be a number"),
    (["--order"], "needs a value"),
    (["--sigma", "0.5"], "need --target or --order"),
    (["--steps", "3"], "unknown option"),
])
def test_garbled_parameters_fail_and_write_nothing(tmp_path, arguments, text):
    out = tmp_path / "taps"
    result = subprocess.run(["tclsh", str(TAPS), "--out", str(out), *arguments],
                            text=True, capture_output=True, timeout=120)
    assert result.returncode == 1
    assert text in result.stderr, result.stderr
    assert not out.exists()


@pytest.mark.parametrize("order,sigma,offset", [
    (0, None, None), (12, None, None), (1.5, None, None), ("5", None, None),
    (5, -1.0, None), (5, float("nan"), None), (5, None, "x"),
])
def test_numpy_rejects_garbled_parameters(order, sigma, offset):
    with pytest.raises(ValueError):
        pulse_model.tap_weights(order, sigma, offset)


def test_numpy_command_line_rejects_two_targets():
    result = subprocess.run([sys.executable, str(ROOT / "checks" / "pulse_model.py"),
                             "--target", "gauss5", "--order", "5"],
                            text=True, capture_output=True, timeout=60)
    assert result.returncode != 0 and "exactly one" in result.stderr


# ----------------------------------------------------------------------------
# Picks and the solver
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("weights,expected", [
    ("{0.2 0.5}", "0.4 1.0"), ("{0.5 0.2}", "1.0 0.4"),
])
def test_normalization_takes_the_largest_in_both_orders(weights, expected):
    result = tcl(SOURCE + f"puts [taps::normalize {weights}]\n")
    assert result.returncode == 0, result.stderr
    assert [float(v) for v in result.stdout.split()] == [float(v) for v in expected.split()]


@pytest.mark.parametrize("rows,expected", [
    ("{{0.5 1 4} {0.4 2 5}}", "0.4 2 5"), ("{{0.4 2 5} {0.5 1 4}}", "0.4 2 5"),
    ("{{0.4 1 4} {0.4 2 5}}", "0.4 1 4"),
])
def test_search_keeps_the_least_residual_in_both_orders(rows, expected):
    result = tcl(SOURCE + f"puts [taps::least {rows}]\n")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == expected.split()


def test_normalization_of_zero_weights_fails():
    result = tcl(SOURCE + "taps::normalize {0.0 0.0}\n")
    assert result.returncode != 0 and "no positive weight" in result.stderr


def test_nnls_matches_scipy_on_a_full_matrix():
    generator = np.random.default_rng(7)
    for trial in range(4):
        basis = generator.normal(size=(12, 5))
        target = generator.normal(size=12)
        gram = basis.T @ basis
        projections = basis.T @ target
        expected, _ = nnls(basis, target)
        matrix = " ".join("{" + " ".join(f"{v:.17g}" for v in row) + "}" for row in gram)
        vector = " ".join(f"{v:.17g}" for v in projections)
        result = tcl(SOURCE + f"puts [taps::nnls {{{matrix}}} {{{vector}}}]\n")
        assert result.returncode == 0, result.stderr
        own = np.array([float(v) for v in result.stdout.split()])
        assert np.allclose(own, expected, atol=1e-9), (trial, own, expected)


# ----------------------------------------------------------------------------
# Pulse sum and spectrum
# ----------------------------------------------------------------------------

def test_spectrum_of_the_pulse_sum_matches_the_analytic_one():
    g = pulse_model.tap_weights(5)["weights"]
    step = 1 / 200
    t = np.arange(0, 64, step)
    frequencies, magnitude = pulse_model.spectrum(pulse_model.pulse(g, t), step)
    band = frequencies < 2.0
    expected = pulse_model.analytic_spectrum(g, frequencies[band])
    assert np.max(np.abs(magnitude[band] - expected)) < 0.01 * expected.max()


def test_pulse_sum_signs_alternate():
    t = np.array([1.5, 2.5, 3.5, 4.5, 5.5, 6.5, 7.5])
    values = pulse_model.pulse(np.ones(7), t)
    assert list(values) == [-1, 1, -1, 1, -1, 1, -1]


@pytest.mark.parametrize("weights", [np.ones(6), [1, 1, 1, np.nan, 1, 1, 1]])
def test_pulse_sum_rejects_garbled_weights(weights):
    with pytest.raises(ValueError):
        pulse_model.pulse(weights, np.linspace(0, 9, 10))


@pytest.mark.parametrize("values,step", [([1.0], 0.1), ([1.0, np.inf], 0.1), ([1.0, 2.0], 0.0)])
def test_spectrum_rejects_garbled_waveforms(values, step):
    with pytest.raises(ValueError):
        pulse_model.spectrum(values, step)


# ----------------------------------------------------------------------------
# Committed report
# ----------------------------------------------------------------------------

def test_committed_weights_match_the_model():
    rows = [line.split("\t") for line in (ROOT / "sizing" / "taps" / "weights.tsv").read_text().splitlines()
            if line and not line.startswith("#")]
    header, body = rows[0], rows[1:]
    assert "generator" not in header
    for name, order in pulse_model.TARGETS.items():
        g = [float(row[header.index("g")]) for row in body if row[0] == name]
        assert len(g) == 7
        assert np.max(np.abs(np.array(g) - pulse_model.tap_weights(order)["weights"])) < 0.01
