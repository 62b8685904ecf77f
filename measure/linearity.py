#!/usr/bin/env python3
"""DNL and INL from a ramp histogram, SNDR, SFDR and ENOB from a coherent sine."""

import numpy

from measure.waveforms import MeasureError

BITS = 10
CODES = 2**BITS
LEAST_HITS = 64


def histogram(codes):
    codes = numpy.asarray(codes)
    if codes.size == 0:
        raise MeasureError("no codes")
    if codes.min() < 0 or codes.max() >= CODES or numpy.any(codes != numpy.round(codes)):
        raise MeasureError("a code outside 0 to 1023")
    return numpy.bincount(codes.astype(int), minlength=CODES)


def dnl_inl(codes):
    """Per-code DNL and INL of a uniform ramp that runs past both ends of the range.

    The end codes take the over-range hits and are left out. INL is taken at the upper
    transition of each code, the running sum of DNL, against the line through the first and
    last transitions."""
    hits = histogram(codes)
    inner = hits[1:-1].astype(float)
    if hits[0] == 0 or hits[-1] == 0:
        raise MeasureError("the ramp does not reach both ends of the range")
    mean = inner.mean()
    if mean < LEAST_HITS:
        raise MeasureError(f"{mean:.1f} hits a code, at least {LEAST_HITS} needed")
    dnl = inner / mean - 1.0
    inl = numpy.cumsum(dnl)
    return dnl, inl, mean


def spectrum(codes, cycles):
    """Power of each bin of a coherent record, DC removed, one-sided."""
    codes = numpy.asarray(codes, dtype=float)
    points = codes.size
    if points < 2 * cycles + 2:
        raise MeasureError(f"{points} points cannot hold {cycles} cycles")
    if numpy.gcd(points, cycles) != 1:
        raise MeasureError(f"{cycles} cycles in {points} points is not coherent with unique codes")
    transform = numpy.fft.rfft(codes - codes.mean())
    return numpy.abs(transform)**2


def sine_figures(codes, cycles):
    """SNDR, SFDR and ENOB in dB and bits, the signal in bin cycles."""
    power = spectrum(codes, cycles)
    signal = power[cycles]
    rest = numpy.delete(power[1:], cycles - 1)
    if signal <= 0 or rest.sum() <= 0:
        raise MeasureError("the record holds no signal or no noise")
    sndr = 10 * numpy.log10(signal / rest.sum())
    sfdr = 10 * numpy.log10(signal / rest.max())
    enob = (sndr - 1.76) / 6.02
    return sndr, sfdr, enob


def walden(power_w, enob, rate):
    """Energy a conversion step, in J."""
    if power_w <= 0 or rate <= 0:
        raise MeasureError("power and rate must be positive")
    return power_w / (2**enob * rate)
