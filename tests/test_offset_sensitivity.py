import numpy
import pytest

from measure import offset_sensitivity

NETLIST = """.subckt comparator vdd vss inp inn outp outn reset_b amplify amplify_b tail_gate
XM1 core_n inp tail vss sg13_lv_nmos w=20u l=1u ng=4 m=1
XM7 core_n load_gate_n vdd vdd sg13_lv_pmos w=24u l=0.25u ng=4 m=1
.ends
"""


def test_device_sizes_are_read():
    found = offset_sensitivity.devices(NETLIST)
    assert found["m1"] == ("nmos", pytest.approx(20), pytest.approx(1))
    assert found["m7"] == ("pmos", pytest.approx(24), pytest.approx(0.25))


def test_netlist_without_comparator_fails():
    with pytest.raises(offset_sensitivity.MeasureError):
        offset_sensitivity.devices(".subckt other a b\n.ends\n")


def test_pair_of_input_devices_gives_the_pelgrom_sigma():
    found = offset_sensitivity.devices(NETLIST)
    contributions, total = offset_sensitivity.combine({"m1": (1.0, 0.0)}, found)
    expected = numpy.sqrt(2) * 3.9e-3 / numpy.sqrt(20)
    assert contributions["m1"] == pytest.approx(expected, rel=1e-6)
    assert total == pytest.approx(expected, rel=1e-6)


def test_contributions_add_in_root_sum_square():
    found = offset_sensitivity.devices(NETLIST)
    _, total = offset_sensitivity.combine({"m1": (1.0, 0.0), "m7": (0.0, 0.1)}, found)
    pair = numpy.sqrt(2) * 3.9e-3 / numpy.sqrt(20)
    load = numpy.sqrt(2) * 0.1 * 0.0033 / numpy.sqrt(6)
    assert total == pytest.approx(numpy.hypot(pair, load), rel=1e-6)


def test_garbled_number_fails():
    with pytest.raises(offset_sensitivity.MeasureError):
        offset_sensitivity.number("twenty")
