import math
import os
import subprocess
import sys

import numpy
import pytest

from measure import model_parameters
from measure.waveforms import MeasureError

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

KIT_CELLS = """\
.subckt sg13g2_nand2_1 Y A B VDD VSS
MN1 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt sg13g2_nor2_1 Y A B VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 Y B n1 VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
"""


def array_netlist(split_msb=False, drop=None, copies=None, stray=False):
    """A cdac of the real port order, its capacitors named so that a reader by name would go wrong."""
    lines = [KIT_CELLS, ".subckt cdac vdd vss vref vin gate well vcm sample rst_n top peer b9 b8 b7 b6 b5 b4 b3 b2 b1 b0",
             "+ bd"]
    for index, bit in enumerate([str(bit) for bit in range(9, -1, -1)] + ["d"]):
        units = 1 if bit == "d" else 2 ** int(bit)
        plate = f"net{index + 40}"
        name = f"XC{10 - index}"
        if bit == drop:
            pass
        elif bit == "9" and split_msb:
            lines += [f"{name}a top {plate} cap_cmim w=1.15u l=1.15u m=256",
                      f"{name}b {plate} top cap_cmim w=1.15u l=1.15u m=256"]
        else:
            lines.append(f"{name} top {plate} cap_cmim w=1.15u l=1.15u m={copies if copies and bit == '0' else units}")
        lines += [
            f"XMsample{index} vin gate {plate} well sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1",
            f"XMup{index} {plate} up{index} vref vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1",
            f"XMdown{index} {plate} down{index}",
            f"+ vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1",
            f"xup{index} up{index} enable b{bit} vdd vss sg13g2_nand2_1",
            f"xdown{index} down{index} b{bit} down_enable_b vdd vss sg13g2_nor2_1",
        ]
    if stray:
        lines.append("XCextra top floating cap_cmim w=1.15u l=1.15u m=3")
    lines += ["Cw_top top vss 20f m=1", ".ends"]
    return "\n".join(lines) + "\n"


# netlist reader

def test_capacitors_are_found_through_their_drivers():
    array = model_parameters.array_capacitors(array_netlist())
    assert set(array) == set(model_parameters.ARRAY)
    for bit in range(10):
        assert sum(copies for *_, copies in array[str(bit)]) == 2**bit
    assert array["dummy"] == [(1.15, 1.15, 1)]


def test_a_split_capacitor_is_summed():
    array = model_parameters.array_capacitors(array_netlist(split_msb=True))
    assert len(array["9"]) == 2
    _, unit, values = model_parameters.array_values(array, {(1.15, 1.15): 2e-15})
    assert unit == 2e-15
    assert values["9"] == (512, pytest.approx(1.024e-12))
    assert values["dummy"] == (1, pytest.approx(2e-15))


def test_a_bit_without_capacitor_fails():
    with pytest.raises(MeasureError, match="b3"):
        model_parameters.array_capacitors(array_netlist(drop="3"))


def test_a_capacitor_no_bit_drives_fails():
    with pytest.raises(MeasureError, match="(?i)xcextra"):
        model_parameters.array_capacitors(array_netlist(stray=True))


def test_a_garbled_count_fails():
    with pytest.raises(MeasureError, match="m=two"):
        model_parameters.array_capacitors(array_netlist(copies="two"))


def test_a_netlist_without_the_array_fails():
    with pytest.raises(MeasureError, match="no cdac"):
        model_parameters.array_capacitors(KIT_CELLS)


# decision time

def test_decision_fit_recovers_a_known_law():
    levels = [value * sign for value in (0.1e-3, 1e-3, 10e-3) for sign in (1, -1)]
    delays = [2.4e-9 + 0.5e-9 * math.log(1e-3 / abs(level)) for level in levels]
    t1mv, tau, error = model_parameters.fit_decision(levels, delays)
    assert t1mv == pytest.approx(2.4e-9, rel=1e-9)
    assert tau == pytest.approx(0.5e-9, rel=1e-9)
    assert error < 1e-18


def test_decision_fit_needs_three_levels():
    with pytest.raises(MeasureError, match="three"):
        model_parameters.fit_decision([1e-3, -1e-3, 0.1e-3], [2e-9, 2e-9, 3e-9])


def test_decision_fit_rejects_a_missing_time():
    with pytest.raises(MeasureError):
        model_parameters.fit_decision([1e-3, 0.1e-3, 10e-3], [2e-9, math.nan, 1e-9])


# settling

def exponential(tau, delay, switch=10e-9, initial=0.2, final=0.65):
    time = numpy.concatenate([numpy.linspace(0, switch, 50), switch + numpy.cumsum(numpy.full(400, 13e-12))])
    signal = numpy.where(time < switch + delay, initial,
                         final - (final - initial) * numpy.exp(-(time - switch - delay) / tau))
    return time, signal, switch, initial, final


def test_settling_fit_recovers_tau_and_delay():
    tau, delay = model_parameters.fit_settling(*exponential(0.3e-9, 0.12e-9))
    assert tau == pytest.approx(0.3e-9, rel=1e-3)
    assert delay == pytest.approx(0.12e-9, abs=2e-12)


def test_settling_fit_counts_an_overshoot_as_settling():
    time, signal, switch, initial, final = exponential(0.1e-9, 0.05e-9)
    kicked = signal + (final - initial) * 1.5 * numpy.exp(-((time - switch - 0.3e-9) / 0.05e-9) ** 2)
    tau, delay = model_parameters.fit_settling(time, kicked, switch, initial, final)
    assert tau + delay > 0.1e-9 + 0.05e-9


def test_settling_that_never_settles_fails():
    time, signal, switch, initial, final = exponential(0.3e-9, 0.1e-9)
    with pytest.raises(MeasureError, match="settle"):
        model_parameters.fit_settling(time, signal, switch, initial, final + 0.2)


def test_a_top_plate_that_does_not_move_fails():
    time, signal, switch, _, final = exponential(0.3e-9, 0.1e-9)
    with pytest.raises(MeasureError, match="did not move"):
        model_parameters.fit_settling(time, signal, switch, final, final)


# sampler

def cubic_sampler(inputs, offset=0.3e-3, gain=0.998, a2=2e-4, a3=-1.5e-3):
    inputs = numpy.asarray(inputs)
    return offset + gain * (inputs + a2 * inputs**2 + a3 * inputs**3)


def test_polynomial_fit_recovers_a3():
    inputs = 0.94 * numpy.sin(2 * math.pi * (numpy.arange(10) + 0.25) / 10)
    offset, gain, a2, a3, error = model_parameters.fit_polynomial(inputs, cubic_sampler(inputs))
    assert (offset, gain, a2, a3) == pytest.approx((0.3e-3, 0.998, 2e-4, -1.5e-3), rel=1e-6)
    assert error < 1e-12


def test_sampler_fit_finds_the_lag():
    frequency, amplitude, lag = 2.49e6, 0.94, -2.5e-9

    def source(time):
        return amplitude * numpy.sin(2 * math.pi * frequency * numpy.asarray(time))

    times = (numpy.arange(10) + 0.25) / 10 / frequency
    offset, gain, a2, a3, error, delay = model_parameters.fit_sampler(times, cubic_sampler(source(times + lag)), source)
    assert delay == pytest.approx(lag, abs=1e-12)
    assert a3 == pytest.approx(-1.5e-3, rel=1e-4)
    assert model_parameters.hd3_dbc(a3, amplitude) == pytest.approx(20 * math.log10(1.5e-3 * amplitude**2 / 4))


def test_sampler_fit_needs_six_inputs():
    with pytest.raises(MeasureError, match="six"):
        model_parameters.fit_polynomial([0.1, 0.2, 0.3, 0.4, 0.5], [0.1, 0.2, 0.3, 0.4, 0.5])


def test_harmonics_of_a_known_wave():
    angles = 2 * math.pi * (numpy.arange(10) + 0.25) / 10
    wave = 0.9 * numpy.sin(angles) + 1e-3 * numpy.cos(2 * angles) + 3e-4 * numpy.sin(3 * angles + 0.4)
    assert model_parameters.harmonics(angles, wave) == pytest.approx([0.9, 1e-3, 3e-4], rel=1e-9)


def rate_sampler(level, rate_scale, terms, offset=0.2e-3):
    def held(times, source):
        step = 1e-9
        y = (source(times + step) - source(times - step)) / (2 * step) / rate_scale
        z = (source(times + step) - 2 * source(times) + source(times - step)) / step**2 * level / rate_scale**2
        error = offset + sum(terms[name] * y**i * z**j for name, (i, j) in model_parameters.SAMPLER_TERMS.items())
        return source(times) + error
    return held


def test_sampler_rate_fit_recovers_known_terms():
    frequency, level = 2.49e6, 0.944
    rate_scale = 2 * math.pi * frequency * level
    terms = {"r1": -0.02, "r2": 3e-4, "r3": -2e-3, "c1": 5e-3, "c1r1": 4e-4, "c1r2": -2e-3}
    held = rate_sampler(level, rate_scale, terms)
    instants, sampled, sources = [], [], []
    for run in range(2):
        phases = [2 * math.pi * (index + 0.25) / 16 for index in range(run, 16, 2)]
        times = numpy.array([100e-9 * (index + 1) for index in range(len(phases))])
        shifts = numpy.array(phases) - 2 * math.pi * frequency * times

        def source(moments, times=times, shifts=shifts):
            shift = numpy.interp(moments, times, shifts)
            return level * numpy.sin(2 * math.pi * frequency * moments + shift)
        instants.append(times)
        sampled.append(held(times, source))
        sources.append(source)
    offset, found, residual = model_parameters.fit_sampler_rate(instants, sampled, sources, level, rate_scale)
    assert offset == pytest.approx(0.2e-3, abs=1e-6)
    for name, value in terms.items():
        assert found[name] == pytest.approx(value, abs=2e-5)
    assert numpy.max(numpy.abs(residual)) < 1e-6


def test_sampler_rate_fit_needs_distinct_rates():
    source = lambda times: 0.5 * numpy.ones_like(times)  # noqa: E731
    with pytest.raises(MeasureError):
        model_parameters.fit_sampler_rate([numpy.linspace(0, 1e-6, 20)], [numpy.zeros(20)], [source], 0.944, 1.5e7)


def test_sampler_plan_phases_are_distinct():
    phases = [phase for run in range(model_parameters.SAMPLER_RUNS)
              for phase in model_parameters.sampler_plan(run, 1.0)[2]]
    values = numpy.round(numpy.sin(phases), 6)
    assert len(set(values)) == len(values) >= 8


# decks and files

def test_decision_deck_drives_the_inputs_after_one_sample():
    with open(os.path.join(ROOT, "benches", "comparator_decision.sp")) as handle:
        template = handle.read()
    text = model_parameters.decision_deck(template, "/run/header.spice", "/run/cells.spice", -0.05e-3, "/run/kit.spice")
    assert "Strack_p" not in text and "Vbottom_p" not in text and "Carray_p" not in text
    assert "{start+13.5*period}" not in text
    assert not any(line.startswith("+ {") for line in text.splitlines())
    assert text.count("Vsample ") == 1 and "Rinp inp_source inp 100" in text
    assert "set num_threads=1" in text
    assert text.splitlines()[1:4] == [".include /run/header.spice", ".include /run/cells.spice", ".include /run/kit.spice"]
    levels = [float(value) for value in text.split("Vstep_p inp_source vcm PWL(")[1].split(")")[0].split()[1::2]]
    assert 2 * levels[-1] == pytest.approx(-0.05e-3 - 0.1e-3, rel=1e-4)
    assert 2 * levels[-2] == pytest.approx(-0.05e-3 + 0.1e-3, rel=1e-4)
    negative = [float(value) for value in text.split("Vstep_n inn_source vcm PWL(")[1].split(")")[0].split()[1::2]]
    assert negative == [-level for level in levels]


def test_decision_deck_without_its_top_plates_fails():
    with pytest.raises(MeasureError, match="Vsample"):
        model_parameters.decision_deck("title\n.control\n.endc\n.end\n", "h", "n", 0.0, "k")
    with pytest.raises(MeasureError, match="top-plate block"):
        model_parameters.decision_deck("title\nVsample s 0 0\n.control\n.endc\n.end\n", "h", "n", 0.0, "k")


def test_parameter_file_round_trip(tmp_path):
    values = {key: 1.5e-12 for key in model_parameters.KEYS}
    values["units_9"] = 512
    path = tmp_path / "model_parameters.txt"
    model_parameters.write_parameters(path, values)
    assert "units_9 512\n" in path.read_text()
    assert model_parameters.read_parameters(path)["cap_9"] == pytest.approx(1.5e-12)


def test_a_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model_parameters.txt"
    path.write_text("cap_9 1.1e-12\nunit_cap_f two\n")
    with pytest.raises(MeasureError, match="could not convert"):
        model_parameters.read_parameters(path)
    path.write_text("cap_9 1.1e-12\n")
    with pytest.raises(MeasureError, match="has no"):
        model_parameters.read_parameters(path)


def test_a_value_that_is_not_a_number_is_not_written(tmp_path):
    values = {key: 1.0 for key in model_parameters.KEYS}
    values["decision_tau_s"] = math.nan
    with pytest.raises(MeasureError, match="decision_tau_s"):
        model_parameters.write_parameters(tmp_path / "out.txt", values)
    del values["decision_tau_s"]
    with pytest.raises(MeasureError, match="no value"):
        model_parameters.write_parameters(tmp_path / "out.txt", values)


def test_printed_names_carry_their_units():
    assert model_parameters.printed("decision_t1mv_s", 2.4e-9) == ("decision_t1mv_ns", pytest.approx(2.4))
    assert model_parameters.printed("settle_tau_s_9", 3e-10) == ("settle_tau_ns_9", pytest.approx(0.3))
    assert model_parameters.printed("cap_9", 1.1e-12) == ("cap_9_ff", pytest.approx(1100))
    assert model_parameters.printed("comparator_threshold_v", -5e-5) == ("comparator_threshold_mv", pytest.approx(-0.05))
    assert model_parameters.printed("sampler_a2_per_v", 1e-4) == ("sampler_a2_per_v", 1e-4)
    assert model_parameters.printed("vref_v", 1.0) == ("vref_v", 1.0)


def test_reading_a_run_without_its_files_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(array_netlist())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="1.2", SIGNOFF_VREF="1.0", SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "model_parameters.py"), "--read"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "model_parameters:" in done.stderr
    assert not (tmp_path / "model_parameters.txt").exists()


def test_a_missing_corner_setting_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "model_parameters.py"), "--read"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
