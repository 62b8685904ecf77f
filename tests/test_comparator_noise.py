import numpy
import pytest

from measure import comparator_noise
from measure.waveforms import MeasureError

VDD = 1.2
PERIOD = 14.2857e-9
PHASE = 0.7e-9


def waveforms(gain, offset=0.0, cycles=6, swap=False):
    """Clocked bench: each amplifier phase builds gain times its input plus a common offset."""
    time = numpy.arange(0, cycles * PERIOD, 10e-12)
    waves = {name: numpy.zeros(len(time)) for name in comparator_noise.COLUMNS}
    waves["amplify"][:] = VDD
    waves["inp"][:] = 0.5
    waves["inn"][:] = 0.5
    for cycle in range(cycles):
        start = 1e-9 + cycle * PERIOD
        sign = 1 if cycle % 2 else -1
        held = (time >= start - 1e-9) & (time < start + PERIOD / 2)
        waves["inp"][held] = 0.5 + sign * 0.25e-3
        waves["inn"][held] = 0.5 - sign * 0.25e-3
        waves["reset_b"][(time >= start) & (time < start + PERIOD / 2)] = VDD
        waves["amplify"][(time >= start + PHASE) & (time < start + PERIOD / 2)] = 0
        ramp = numpy.clip((time - start) / PHASE, 0, 1) * ((time >= start) & (time < start + PERIOD / 2))
        built = ramp * (gain * sign * 0.5e-3 + offset)
        if swap:
            built = -built
        waves["core_p"] += 0.45 + built / 2
        waves["core_n"] += 0.45 - built / 2
    return time, waves


def test_known_gain_is_read():
    time, waves = waveforms(4.0)
    assert comparator_noise.amplifier_gain(time, waves, VDD) == pytest.approx(4.0, rel=0.02)


def test_common_offset_cancels():
    time, waves = waveforms(4.0, offset=3e-3)
    assert comparator_noise.amplifier_gain(time, waves, VDD) == pytest.approx(4.0, rel=0.02)


def test_inverted_output_gives_a_negative_gain():
    time, waves = waveforms(4.0, swap=True)
    assert comparator_noise.amplifier_gain(time, waves, VDD) < 0


def test_phase_length_is_read():
    time, waves = waveforms(4.0)
    assert comparator_noise.phase_length(time, waves, VDD) == pytest.approx(PHASE, abs=20e-12)


def test_too_few_phases_fail():
    time, waves = waveforms(4.0, cycles=3)
    with pytest.raises(MeasureError):
        comparator_noise.amplifier_gain(time, waves, VDD)


def test_long_phase_leaves_the_static_figure():
    assert comparator_noise.phase_factor(20e-9, 0.25e-9) == pytest.approx(1.0, abs=1e-6)


def test_short_phase_raises_the_noise():
    # T = tau/2: (1 - e^-1) / (1 - e^-0.5)^2
    expected = (1 - numpy.exp(-1)) / (1 - numpy.exp(-0.5)) ** 2
    assert comparator_noise.phase_factor(0.5e-9, 1e-9) == pytest.approx(expected)


def test_unstable_amplifier_phase_fails():
    frequency = numpy.logspace(5, 11, 121)
    s = 2j * numpy.pi * frequency
    pole = 2 * numpy.pi * 300e6
    with pytest.raises(MeasureError):
        comparator_noise.time_constant(frequency, 2.0 * -pole / (s - pole) * (-1))
