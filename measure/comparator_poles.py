#!/usr/bin/env python3
"""Poles of the comparator's two phases, from a rational fit of the differential AC response."""

import os
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure.waveforms import MeasureError  # noqa: E402

# Below 1 MHz the bias decoupling adds poles near zero, and above 10 GHz the gates' own appear.
FIT_LOW = 1e6
FIT_HIGH = 10e9
ORDERS = (1, 2, 3, 4)
TOLERANCE = 0.03
ITERATIONS = 20


def read_response(path):
    """wrdata of one complex AC vector: frequency, real and imaginary columns."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} can't be read: {error}") from error
    if table.shape[1] != 3 or table.shape[0] < 10:
        raise MeasureError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows, not 3 and 10 or more")
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path} holds values that are not numbers")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def fit(frequency, response, order):
    """Poles (rad/s) of N(s)/D(s) with deg N = order - 1, deg D = order, and the worst relative error.

    Sanathanan-Koerner iterations: each linear least-squares pass is weighted by the last D."""
    scale = 2 * numpy.pi * numpy.sqrt(frequency[0] * frequency[-1])
    s = 2j * numpy.pi * frequency / scale
    weight = numpy.ones(len(s))
    for _ in range(ITERATIONS):
        # N(s) - H(s) (D(s) - 1) = H(s), with D's constant term fixed at 1
        columns = [s**k for k in range(order)] + [-response * s**k for k in range(1, order + 1)]
        matrix = numpy.array(columns).T / weight[:, None]
        target = response / weight
        real = numpy.vstack([matrix.real, matrix.imag])
        solution, *_ = numpy.linalg.lstsq(real, numpy.concatenate([target.real, target.imag]), rcond=None)
        numerator = solution[:order]
        denominator = numpy.concatenate([[1.0], solution[order:]])
        weight = numpy.abs(numpy.polyval(denominator[::-1], s))
    model = numpy.polyval(numerator[::-1], s) / numpy.polyval(denominator[::-1], s)
    error = float(numpy.max(numpy.abs(model - response) / numpy.abs(response)))
    return numpy.roots(denominator[::-1]) * scale, error


def poles(frequency, response):
    """Poles of the lowest order that follows the response within TOLERANCE."""
    band = (frequency >= FIT_LOW) & (frequency <= FIT_HIGH)
    if band.sum() < 10:
        raise MeasureError(f"fewer than 10 points between {FIT_LOW:g} and {FIT_HIGH:g} Hz")
    errors = []
    for order in ORDERS:
        found, error = fit(frequency[band], response[band], order)
        errors.append(error)
        if error <= TOLERANCE:
            return found
    raise MeasureError(f"no fit of order {ORDERS[-1]} or less within {TOLERANCE:.0%} (best {min(errors):.1%})")


def least_damped(found):
    """Real part in MHz of the pole nearest the right half-plane."""
    return float(max(found.real)) / (2 * numpy.pi) / 1e6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    amplify = poles(*read_response(os.path.join(folder, "comparator_poles_amplify.txt")))
    latch = poles(*read_response(os.path.join(folder, "comparator_poles_latch.txt")))
    for name, found in (("amp", amplify), ("latch", latch)):
        listed = ", ".join(f"{pole.real / 2e6 / numpy.pi:.1f}{pole.imag / 2e6 / numpy.pi:+.1f}j" for pole in found)
        print(f"{name} phase poles in MHz: {listed}")
    print(f"amp_pole_mhz = {least_damped(amplify):.2f}")
    print(f"latch_pole_mhz = {least_damped(latch):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError, numpy.linalg.LinAlgError) as error:
        sys.exit(f"comparator_poles: {error}")
