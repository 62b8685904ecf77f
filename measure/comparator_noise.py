#!/usr/bin/env python3
"""Amplifier-phase gain from the clocked circuit, and the static noise figure fitted to the phase's length."""

import os
import re
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import comparator_poles  # noqa: E402
from measure.waveforms import MeasureError, crossings, read_wrdata, spans  # noqa: E402

COLUMNS = ["reset_b", "amplify", "inp", "inn", "core_p", "core_n"]
SETTLE_CYCLES = 2
LEAST_INPUT = 0.1e-3


def phases(time, waves, vdd):
    """(reset_b rising, amplify falling) of every evaluation after the first SETTLE_CYCLES."""
    found = spans(crossings(time, waves["reset_b"], vdd / 2, True), crossings(time, waves["amplify"], vdd / 2, False))
    if len(found) < SETTLE_CYCLES + 2:
        raise MeasureError(f"{len(found)} amplifier phases, at least {SETTLE_CYCLES + 2} needed")
    return found[SETTLE_CYCLES:]


def step(time, waves, start, end):
    """Differential input at the start of the phase and the differential output it built by the end."""
    def at(name, moment):
        return float(numpy.interp(moment, time, waves[name]))

    difference = at("inp", start) - at("inn", start)
    built = (at("core_p", end) - at("core_n", end)) - (at("core_p", start) - at("core_n", start))
    return difference, built


def amplifier_gain(time, waves, vdd):
    """Least gain over pairs of consecutive phases of opposite sign, so a common offset cancels."""
    measured = [step(time, waves, start, end) for start, end in phases(time, waves, vdd)]
    gains = []
    for (first_input, first_output), (second_input, second_output) in zip(measured, measured[1:]):
        if abs(first_input) < LEAST_INPUT or first_input * second_input >= 0:
            raise MeasureError("consecutive phases do not hold inputs of opposite sign")
        gains.append((first_output - second_output) / (first_input - second_input))
    return min(gains)


def phase_length(time, waves, vdd):
    """Shortest amplifier phase, reset_b rising to amplify falling."""
    return min(end - start for start, end in phases(time, waves, vdd))


def time_constant(frequency, response):
    """Time constant of the least-damped pole of the held amplifier phase, which must be stable."""
    pole = comparator_poles.least_damped(comparator_poles.poles(frequency, response))
    if pole >= 0:
        raise MeasureError(f"the amplifier phase has a pole at {pole:.1f} MHz in the right half-plane")
    return 1 / (2 * numpy.pi * abs(pole) * 1e6)


def phase_factor(length, tau):
    """Input-referred noise variance after a phase of this length over that of an endless phase, one pole."""
    ratio = length / tau
    return (1 - numpy.exp(-2 * ratio)) / (1 - numpy.exp(-ratio)) ** 2


def static_noise(path):
    with open(path) as handle:
        found = re.search(r"static_vn_mv_rms\s*=\s*(\S+)", handle.read())
    if not found:
        raise MeasureError(f"{path} holds no static noise figure")
    return float(found[1])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, waves = read_wrdata(os.path.join(folder, "comparator_noise_tran.txt"), COLUMNS)
    gain = amplifier_gain(time, waves, vdd)
    length = phase_length(time, waves, vdd)
    tau = time_constant(*comparator_poles.read_response(os.path.join(folder, "comparator_noise_ac.txt")))
    factor = phase_factor(length, tau)
    static = static_noise(os.path.join(folder, "comparator_noise_static.txt"))
    print(f"amp_gain = {gain:.3f}")
    print(f"amp_phase_ns = {length * 1e9:.4f}")
    print(f"amp_tau_ns = {tau * 1e9:.4f}")
    print(f"phase_noise_factor = {factor:.4f}")
    print(f"vn_mv_rms = {static * numpy.sqrt(factor):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError, numpy.linalg.LinAlgError) as error:
        sys.exit(f"comparator_noise: {error}")
