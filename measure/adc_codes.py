#!/usr/bin/env python3
"""Codes of the adc_codes bench against the ideal codes of its test inputs."""

import os
import re
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure.waveforms import MeasureError, read_wrdata  # noqa: E402

BITS = 10
CONVERSIONS = 8
READ_DELAY = 3e-9


def read_expected(case_path):
    with open(case_path) as case:
        text = case.read()
    found = dict(re.findall(r"\bcode(\d+)\s*=\s*(\d+)", text))
    codes = [int(found[str(index)]) for index in range(1, CONVERSIONS + 1) if str(index) in found]
    if len(codes) != CONVERSIONS:
        raise MeasureError(f"{case_path} gives {len(codes)} codes, not {CONVERSIONS}")
    if any(not 0 <= code < 2**BITS for code in codes):
        raise MeasureError(f"{case_path} has a code outside 0 to {2**BITS - 1}")
    return codes


def read_waveforms(path, columns):
    time, waves = read_wrdata(path, [str(index) for index in range(columns)])
    return time, numpy.column_stack(list(waves.values()))


def decode(time, signals, vdd):
    """Codes read READ_DELAY after each rising edge of valid; signals are valid, d9 .. d0."""
    threshold = vdd / 2
    valid = signals[:, 0] > threshold
    rising = numpy.nonzero(~valid[:-1] & valid[1:])[0] + 1
    codes = []
    for edge in rising:
        read_time = time[edge] + READ_DELAY
        if read_time > time[-1]:
            break
        index = numpy.searchsorted(time, read_time)
        bits = signals[index, 1:] > threshold
        codes.append(int(sum(int(bit) << (BITS - 1 - position) for position, bit in enumerate(bits))))
    return codes


def code_error(codes, expected):
    if len(codes) < len(expected):
        raise MeasureError(f"{len(codes)} conversions ended, {len(expected)} expected")
    return max(abs(code - ideal) for code, ideal in zip(codes, expected))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    expected = read_expected(os.path.join(os.path.dirname(__file__), "..", "tests", "cases", "adc_codes.spice"))
    time, signals = read_waveforms(os.path.join(folder, "adc_codes.txt"), BITS + 1)
    codes = decode(time, signals, vdd)
    for index, (code, ideal) in enumerate(zip(codes, expected), start=1):
        print(f"code{index} = {code}")
        print(f"code{index}_ideal = {ideal}")
    print(f"code_error_lsb = {code_error(codes, expected)}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"adc_codes: {error}")
