import numpy
import pytest

from measure import adc_codes

VDD = 1.2
CYCLE = 200e-9


def waveforms(codes, step=0.5e-9):
    """valid pulses of one clock cycle, data changing with valid's rising edge."""
    time = numpy.arange(0, CYCLE * (len(codes) + 1), step)
    signals = numpy.zeros((len(time), adc_codes.BITS + 1))
    for index, code in enumerate(codes):
        edge = CYCLE * (index + 1)
        after = time >= edge
        signals[after & (time < edge + 14.3e-9), 0] = VDD
        for position in range(adc_codes.BITS):
            bit = (code >> (adc_codes.BITS - 1 - position)) & 1
            signals[after, 1 + position] = VDD * bit
    return time, signals


def test_known_codes_are_read_back():
    codes = [21, 1002, 130, 893, 260, 765, 402, 611]
    time, signals = waveforms(codes)
    assert adc_codes.decode(time, signals, VDD) == codes


def test_bit_order_is_msb_first():
    time, signals = waveforms([512, 1])
    assert adc_codes.decode(time, signals, VDD) == [512, 1]


def test_error_is_the_worst_in_either_order():
    assert adc_codes.code_error([10, 22], [10, 20]) == 2
    assert adc_codes.code_error([22, 10], [20, 10]) == 2
    assert adc_codes.code_error([7, 20], [10, 20]) == 3


def test_error_does_not_halve_or_double():
    assert adc_codes.code_error([514], [512]) == 2


def test_missing_conversion_fails():
    with pytest.raises(adc_codes.MeasureError):
        adc_codes.code_error([1, 2], [1, 2, 3])


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        adc_codes.read_waveforms(tmp_path / "none.txt", 11)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "adc_codes.txt"
    path.write_text("0 1 2\nnot numbers\n")
    with pytest.raises(adc_codes.MeasureError):
        adc_codes.read_waveforms(path, 11)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "adc_codes.txt"
    numpy.savetxt(path, numpy.zeros((4, 6)))
    with pytest.raises(adc_codes.MeasureError):
        adc_codes.read_waveforms(path, 11)


def test_case_file_gives_eight_codes(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text(".param code1=1 code2=2 code3=3 code4=4 code5=5 code6=6 code7=7\n")
    with pytest.raises(adc_codes.MeasureError):
        adc_codes.read_expected(path)


def test_project_case_file_is_read():
    codes = adc_codes.read_expected("tests/cases/adc_codes.spice")
    assert len(codes) == 8 and codes[0] == 21 and codes[-1] == 611
