# ============================================================================
# pulse_model.py    numpy pulse sum, tap weights and spectrum
# ============================================================================

"""Reference model of the synthesized pulse.

p(t) = sum over n = 1..7 of (-1)^n g(n) e(t - n tau), with e(t) a rectangle
of width tau. Times are in units of tau unless a tau is given.
"""

import argparse
import math
import sys

import numpy as np
from numpy.polynomial.hermite_e import hermeval
from scipy.optimize import minimize

COUNT = 7
TARGETS = {"monocycle": 1, "gauss5": 5}
SIGMA_RANGE = (0.2, 2.0)
OFFSET_RANGE = (3.5, 5.5)
RESIDUAL_LIMIT = 0.6


# ----------------------------------------------------------------------------
# Target and slot integrals
# ----------------------------------------------------------------------------

def check_order(order):
    if isinstance(order, bool) or not isinstance(order, int) or not 1 <= order <= 11:
        raise ValueError(f"derivative order must be a whole number from 1 to 11, got {order!r}")


def antiderivative(order, sigma, offset, t):
    """(order - 1)-th derivative of exp(-(t - offset)^2 / 2 sigma^2), scaled
    like the target (the common 1 / sigma^order factor dropped)."""
    x = (np.asarray(t, dtype=float) - offset) / sigma
    coefficients = np.zeros(order)
    coefficients[order - 1] = 1.0
    return (-1.0) ** (order - 1) * hermeval(x, coefficients) * np.exp(-x * x / 2) * sigma


def slot_projections(order, sigma, offset):
    """Signed integrals of the target over the slots [n, n + 1), closed form."""
    edges = np.arange(1, COUNT + 2, dtype=float)
    values = antiderivative(order, sigma, offset, edges)
    signs = np.array([(-1.0) ** n for n in range(1, COUNT + 1)])
    return signs * (values[1:] - values[:-1])


def target_energy(order, sigma):
    """Integral of the squared target, Gamma(k + 1/2) sigma."""
    return math.gamma(order + 0.5) * sigma


def fit_at(order, sigma, offset):
    """Best non-negative weights at one sigma and offset. The slot pulses do
    not overlap, so the least-squares weight of each slot is its own
    projection, clipped at zero."""
    projections = slot_projections(order, sigma, offset)
    weights = np.maximum(projections, 0.0)
    share = 1.0 - float(np.sum(weights * weights)) / target_energy(order, sigma)
    return weights, math.sqrt(max(share, 0.0))


# ----------------------------------------------------------------------------
# Tap weights
# ----------------------------------------------------------------------------

def tap_weights(order, sigma=None, offset=None, limit=RESIDUAL_LIMIT):
    """Fits g(n) >= 0 over sigma and offset (each searched unless given).
    Returns the weights normalized to the largest, sigma, offset and the
    relative rms residual."""
    check_order(order)
    for name, value in (("sigma", sigma), ("offset", offset)):
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                  or not math.isfinite(value)):
            raise ValueError(f"{name} must be a finite number in units of tau, got {value!r}")
    if sigma is not None and sigma <= 0:
        raise ValueError(f"sigma must be positive, got {sigma!r}")

    sigmas = [sigma] if sigma is not None else np.linspace(*SIGMA_RANGE, 181)
    offsets = [offset] if offset is not None else np.linspace(*OFFSET_RANGE, 81)
    table = [(fit_at(order, s, t)[1], s, t) for s in sigmas for t in offsets]
    _, best_sigma, best_offset = min(table, key=lambda row: row[0])

    free = [name for name, value in (("sigma", sigma), ("offset", offset)) if value is None]
    if free:
        def cost(vector):
            point = {"sigma": best_sigma, "offset": best_offset}
            point.update(zip(free, vector))
            if not SIGMA_RANGE[0] <= point["sigma"] <= SIGMA_RANGE[1]:
                return 2.0
            if not OFFSET_RANGE[0] <= point["offset"] <= OFFSET_RANGE[1]:
                return 2.0
            return fit_at(order, point["sigma"], point["offset"])[1]
        start = [best_sigma if name == "sigma" else best_offset for name in free]
        result = minimize(cost, start, method="Nelder-Mead",
                          options={"xatol": 1e-7, "fatol": 1e-12, "maxiter": 4000})
        point = dict(zip(free, result.x))
        best_sigma = point.get("sigma", best_sigma)
        best_offset = point.get("offset", best_offset)
    if sigma is None and (best_sigma - SIGMA_RANGE[0] < 0.01 or SIGMA_RANGE[1] - best_sigma < 0.01):
        raise ValueError(f"best sigma {best_sigma:.4g} tau lies on the edge of the search range")

    weights, residual = fit_at(order, best_sigma, best_offset)
    largest = float(weights.max())
    if residual > limit or largest <= 0:
        raise ValueError(f"no weight set fits the derivative of order {order}: residual "
                         f"{100 * residual:.1f} % against a limit of {100 * limit:.1f} %")
    return {"order": order, "sigma": float(best_sigma), "offset": float(best_offset),
            "residual": residual, "weights": weights / largest}


# ----------------------------------------------------------------------------
# Pulse sum and spectrum
# ----------------------------------------------------------------------------

def pulse(weights, t, tau=1.0, element=None):
    """p(t) from the weights. element(t) is e(t); the default is the
    rectangle of width tau."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (COUNT,) or not np.all(np.isfinite(weights)):
        raise ValueError(f"need {COUNT} finite weights, got {weights!r}")
    t = np.asarray(t, dtype=float)
    if element is None:
        def element(u):
            return ((u >= 0) & (u < tau)).astype(float)
    total = np.zeros_like(t)
    for n in range(1, COUNT + 1):
        total += (-1.0) ** n * weights[n - 1] * element(t - n * tau)
    return total


def spectrum(values, step):
    """One-sided magnitude spectrum of a sampled waveform, scaled as the
    continuous transform (V s for a waveform in V)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("need a finite waveform of two samples or more")
    if not step > 0:
        raise ValueError(f"sample step must be positive, got {step!r}")
    frequencies = np.fft.rfftfreq(values.size, step)
    return frequencies, np.abs(np.fft.rfft(values)) * step


def analytic_spectrum(weights, frequencies, tau=1.0):
    """|P(f)| of the rectangle sum: |sum (-1)^n g(n) exp(-j 2 pi f n tau)|
    times the rectangle's tau |sinc(f tau)|."""
    weights = np.asarray(weights, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    phases = np.exp(-2j * np.pi * np.outer(frequencies, np.arange(1, COUNT + 1)) * tau)
    signs = np.array([(-1.0) ** n for n in range(1, COUNT + 1)])
    return np.abs(phases @ (signs * weights)) * tau * np.abs(np.sinc(frequencies * tau))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="pulse model tap weights")
    parser.add_argument("--target", choices=sorted(TARGETS))
    parser.add_argument("--order", type=int)
    parser.add_argument("--sigma", type=float)
    parser.add_argument("--offset", type=float)
    options = parser.parse_args(arguments)
    if (options.target is None) == (options.order is None):
        parser.error("give exactly one of --target and --order")
    order = TARGETS[options.target] if options.target else options.order
    try:
        fit = tap_weights(order, options.sigma, options.offset)
    except ValueError as problem:
        print(f"pulse_model: {problem}", file=sys.stderr)
        return 1
    print(f"order     {fit['order']}")
    print(f"sigma     {fit['sigma']:.5f} tau (tau / {1 / fit['sigma']:.4f})")
    print(f"offset    {fit['offset']:.5f} tau")
    print(f"residual  {100 * fit['residual']:.3f} %")
    print("g         " + " ".join(f"{g:.5f}" for g in fit["weights"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
