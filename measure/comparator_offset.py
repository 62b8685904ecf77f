#!/usr/bin/env python3
"""Offset from the fine ramp of the comparator_offset bench: the input at the first positive decision."""

import os
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure.waveforms import MeasureError, crossings, read_wrdata  # noqa: E402

COLUMNS = ["reset_b", "q", "qb", "inp", "inn"]


def read_waveforms(path, columns=COLUMNS):
    return read_wrdata(path, columns)


def decisions(time, waves, vdd):
    """(differential input at reset_b rising, decision) for every evaluation.

    The decision is read from the latch as reset_b falls: q low means inp was taken as above inn."""
    rises = crossings(time, waves["reset_b"], vdd / 2, True)
    falls = crossings(time, waves["reset_b"], vdd / 2, False)
    result = []
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            break
        end = later[0]
        q = numpy.interp(end, time, waves["q"])
        qb = numpy.interp(end, time, waves["qb"])
        if (q < 0.1 * vdd) == (qb < 0.1 * vdd):
            raise MeasureError(f"the latch holds no decision at {end * 1e9:.2f} ns (q {q:.2f} V, qb {qb:.2f} V)")
        difference = numpy.interp(rise, time, waves["inp"]) - numpy.interp(rise, time, waves["inn"])
        result.append((float(difference), bool(q < 0.1 * vdd)))
    return result


def trip_point(steps):
    """Midpoint between the last negative and the first positive decision of a rising ramp."""
    for (before, negative), (after, positive) in zip(steps, steps[1:]):
        if after < before - 1e-6:
            raise MeasureError("the input falls from one evaluation to the next")
        if not negative and positive:
            if after - before < 1e-6:
                raise MeasureError("the decision changed while the input held still")
            return (before + after) / 2, after - before
    if steps and steps[0][1]:
        raise MeasureError("the first evaluation is already positive, so the trip lies below the ramp")
    raise MeasureError("no positive decision on the ramp, so the trip lies above it")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, waves = read_waveforms(os.path.join(folder, "comparator_offset.txt"))
    offset, step = trip_point(decisions(time, waves, vdd))
    print(f"vos_mv = {offset * 1e3:.4f}")
    print(f"vos_step_mv = {step * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"comparator_offset: {error}")
