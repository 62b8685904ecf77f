import numpy
import pytest

from measure import comparator_offset

VDD = 1.2
PERIOD = 14.2857e-9
STEP = 20e-12


def ramp_run(offset, first=-1.6e-3, step=0.2e-3, cycles=18, lead=2):
    """Evaluations on a rising ramp; the latch takes inp as above inn once the input passes offset."""
    time = numpy.arange(0, (cycles + 1) * PERIOD, STEP)
    waves = {name: numpy.zeros(len(time)) for name in comparator_offset.COLUMNS}
    waves["q"][:] = VDD
    for cycle in range(cycles):
        start = 1e-9 + cycle * PERIOD
        end = start + PERIOD / 2
        difference = first + max(cycle - lead, 0) * step
        inside = (time >= start - 1e-9) & (time < start - 1e-9 + PERIOD)
        waves["inp"][inside] = 0.5 + difference / 2
        waves["inn"][inside] = 0.5 - difference / 2
        waves["reset_b"][(time >= start) & (time < end)] = VDD
        decided = (time >= start + 2e-9) & (time < start + PERIOD + 2e-9)
        positive = difference > offset
        waves["q"][decided] = 0 if positive else VDD
        waves["qb"][decided] = VDD if positive else 0
    return time, waves


def test_trip_between_the_last_negative_and_first_positive():
    time, waves = ramp_run(0.35e-3)
    offset, step = comparator_offset.trip_point(comparator_offset.decisions(time, waves, VDD))
    assert offset == pytest.approx(0.3e-3, abs=1e-6)
    assert step == pytest.approx(0.2e-3, abs=1e-6)


def test_negative_offset_keeps_its_sign():
    time, waves = ramp_run(-0.85e-3)
    offset, _ = comparator_offset.trip_point(comparator_offset.decisions(time, waves, VDD))
    assert offset == pytest.approx(-0.9e-3, abs=1e-6)


def test_trip_above_the_ramp_fails():
    time, waves = ramp_run(5e-3)
    with pytest.raises(comparator_offset.MeasureError):
        comparator_offset.trip_point(comparator_offset.decisions(time, waves, VDD))


def test_trip_below_the_ramp_fails():
    time, waves = ramp_run(-5e-3)
    with pytest.raises(comparator_offset.MeasureError):
        comparator_offset.trip_point(comparator_offset.decisions(time, waves, VDD))


def test_latch_with_no_decision_fails():
    time, waves = ramp_run(0.35e-3)
    waves["qb"][:] = VDD
    waves["q"][:] = VDD
    with pytest.raises(comparator_offset.MeasureError):
        comparator_offset.decisions(time, waves, VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "comparator_offset.txt"
    path.write_text("0 1\n1 nan\n")
    with pytest.raises(comparator_offset.MeasureError):
        comparator_offset.read_waveforms(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        comparator_offset.read_waveforms(tmp_path / "none.txt")
