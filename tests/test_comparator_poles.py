import numpy
import pytest

from measure import comparator_poles


def response(poles, gain=2.0):
    """Differential AC response with the given poles (Hz), unit gain at DC times gain."""
    frequency = numpy.logspace(5, 11, 121)
    s = 2j * numpy.pi * frequency
    value = numpy.full(len(s), gain, dtype=complex)
    for pole in poles:
        p = 2 * numpy.pi * pole
        value *= -p / (s - p)
    return frequency, value


def test_real_left_half_plane_pole():
    found = comparator_poles.poles(*response([-300e6]))
    assert comparator_poles.least_damped(found) == pytest.approx(-300, rel=0.01)


def test_complex_pair_gives_its_real_part():
    found = comparator_poles.poles(*response([-120e6 + 480e6j, -120e6 - 480e6j, -700e6]))
    assert comparator_poles.least_damped(found) == pytest.approx(-120, rel=0.02)


def test_right_half_plane_pole_is_positive():
    found = comparator_poles.poles(*response([700e6, -300e6]))
    assert comparator_poles.least_damped(found) == pytest.approx(700, rel=0.02)


def test_least_damped_is_picked_in_either_order():
    first = comparator_poles.poles(*response([-200e6, -900e6]))
    second = comparator_poles.poles(*response([-900e6, -200e6]))
    assert comparator_poles.least_damped(first) == pytest.approx(-200, rel=0.02)
    assert comparator_poles.least_damped(second) == pytest.approx(-200, rel=0.02)


def test_response_no_fit_can_follow_fails():
    frequency, value = response([-300e6])
    value = value * (1 + 0.5 * numpy.sin(numpy.log(frequency) * 7))
    with pytest.raises(comparator_poles.MeasureError):
        comparator_poles.poles(frequency, value)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "poles.txt"
    path.write_text("1 2\n3 4\n")
    with pytest.raises(comparator_poles.MeasureError):
        comparator_poles.read_response(path)
