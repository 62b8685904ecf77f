import numpy
import pytest

from measure import linearity
from measure.waveforms import MeasureError


def ramp_codes(hits, extra=None):
    counts = numpy.full(1024, hits)
    for code, count in (extra or {}).items():
        counts[code] = count
    return numpy.repeat(numpy.arange(1024), counts)


def test_known_dnl():
    dnl, inl, mean = linearity.dnl_inl(ramp_codes(100, {300: 150, 301: 50}))
    assert mean == pytest.approx(100)
    assert dnl[299] == pytest.approx(0.5)
    assert dnl[300] == pytest.approx(-0.5)
    assert numpy.abs(dnl).max() == pytest.approx(0.5)
    assert numpy.abs(inl).max() == pytest.approx(0.5, abs=0.01)


def test_missing_code_is_minus_one():
    dnl, _, _ = linearity.dnl_inl(ramp_codes(100, {500: 0, 501: 200}))
    assert dnl.min() == pytest.approx(-1.0)


def test_too_few_hits_fail():
    with pytest.raises(MeasureError):
        linearity.dnl_inl(ramp_codes(40))


def test_ramp_short_of_the_ends_fails():
    with pytest.raises(MeasureError):
        linearity.dnl_inl(ramp_codes(100, {0: 0}))


def test_garbled_codes_fail():
    with pytest.raises(MeasureError):
        linearity.dnl_inl(numpy.append(ramp_codes(100), 1024))
    with pytest.raises(MeasureError):
        linearity.dnl_inl([])


def sine(points, cycles, harmonic):
    phase = 2 * numpy.pi * cycles * numpy.arange(points) / points
    return 400 * numpy.sin(phase) + 0.4 * numpy.sin(harmonic * phase) + 512


def test_known_sndr_and_sfdr():
    sndr, sfdr, enob = linearity.sine_figures(sine(4096, 2039, 3), 2039)
    assert sndr == pytest.approx(60.0, abs=0.01)
    assert sfdr == pytest.approx(60.0, abs=0.01)
    assert enob == pytest.approx((60.0 - 1.76) / 6.02, abs=0.01)


def test_quantized_sine_near_ideal():
    codes = numpy.floor(511.5 * 10**(-0.5 / 20) * numpy.sin(2 * numpy.pi * 2039 * numpy.arange(4096) / 4096) + 512)
    sndr, _, _ = linearity.sine_figures(codes, 2039)
    assert sndr == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.5)


def test_incoherent_or_short_record_fails():
    with pytest.raises(MeasureError):
        linearity.sine_figures(sine(4096, 2048, 3), 2048)
    with pytest.raises(MeasureError):
        linearity.sine_figures(sine(64, 2039, 3), 2039)


def test_walden():
    assert linearity.walden(100e-6, 9.0, 5e6) == pytest.approx(100e-6 / (512 * 5e6))
    with pytest.raises(MeasureError):
        linearity.walden(0.0, 9.0, 5e6)
