import numpy
import pytest

from measure import comparator_devices, offset_sensitivity

NETLIST = """.subckt comparator vdd vss inp inn outp outn reset_b amplify amplify_b tail_gate
XM1 core_n inp tail vss sg13_lv_nmos w=20u l=1u ng=4 m=1
XM7 core_n load_gate_n vdd vdd sg13_lv_pmos w=24u l=0.25u ng=4 m=1
.ends
"""


def found():
    devices = comparator_devices.mos_devices(NETLIST)
    return {name: comparator_devices.role(devices, name) for name in ("m1", "m7")}


def test_device_sizes_are_read():
    devices = found()
    assert comparator_devices.area(devices["m1"]) == pytest.approx(20)
    assert devices["m7"][0]["kind"] == "pmos"
    assert comparator_devices.area(devices["m7"]) == pytest.approx(6)


def test_pair_of_input_devices_gives_the_pelgrom_sigma():
    contributions, total = offset_sensitivity.combine({"m1": (1.0, 0.0)}, found())
    expected = numpy.sqrt(2) * 3.9e-3 / numpy.sqrt(20)
    assert contributions["m1"] == pytest.approx(expected, rel=1e-6)
    assert total == pytest.approx(expected, rel=1e-6)


def test_contributions_add_in_root_sum_square():
    _, total = offset_sensitivity.combine({"m1": (1.0, 0.0), "m7": (0.0, 0.1)}, found())
    pair = numpy.sqrt(2) * 3.9e-3 / numpy.sqrt(20)
    load = numpy.sqrt(2) * 0.1 * 0.0033 / numpy.sqrt(6)
    assert total == pytest.approx(numpy.hypot(pair, load), rel=1e-6)


def test_a_missing_pair_device_fails():
    with pytest.raises(comparator_devices.DeviceError):
        offset_sensitivity.matched_devices(NETLIST)


def test_garbled_number_fails():
    with pytest.raises(comparator_devices.DeviceError):
        comparator_devices.number("twenty")
