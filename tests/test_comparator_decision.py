import os

import numpy
import pytest

from measure import comparator_decision
from synth.netlist_to_spice import read_cell_ports

VDD = 1.2
PERIOD = 14.2857e-9
STEP = 10e-12
CYCLES = 14


def edge(time, start, rising, width=100e-12):
    """0 to 1 (or 1 to 0) linear edge starting at start."""
    fraction = numpy.clip((time - start) / width, 0, 1)
    return fraction if rising else 1 - fraction


def waveforms(delays, low_levels=(0.0, 0.0), threshold=0.6, skip_fall=None, signs=None, output_delay=1e-9):
    """A bench run: each cycle's input sign alternates unless signs gives them, and where the sign
    changes the latch output that must fall does so delays[sign] after reset_b rises. The losing
    comparator output falls output_delay after reset_b rises. skip_fall names a cycle whose outputs
    never fall."""
    signs = signs or [cycle % 2 == 1 for cycle in range(CYCLES)]
    time = numpy.arange(0, CYCLES * PERIOD + 2e-9, STEP)
    waves = {name: numpy.zeros(len(time)) for name in comparator_decision.COLUMNS}
    waves["reset_b"][:] = 0
    waves["amplify"][:] = VDD
    waves["decision_b"][:] = VDD
    waves["decision"][:] = 0
    waves["outp"][:] = VDD
    waves["outn"][:] = VDD
    waves["vtail"][:] = 0.4
    waves["supply_current"][:] = 10e-6
    waves["load_n_current"][:] = -20e-6
    waves["load_p_current"][:] = -25e-6
    for cycle in range(CYCLES):
        start = 1e-9 + cycle * PERIOD
        end = start + PERIOD / 2
        positive = signs[cycle]
        inside = (time >= start) & (time < start + PERIOD)
        difference = 0.5e-3 if positive else -0.5e-3
        waves["inp"][inside] = 0.5 + difference
        waves["inn"][inside] = 0.5 - difference
        waves["reset_b"] += VDD * (edge(time, start, True) - edge(time, end, True))
        waves["amplify"] -= VDD * (edge(time, start + 0.7e-9, True) - edge(time, end, True))
        dip = (time > start) & (time < start + 0.7e-9)
        waves["vtail"][dip] = 0.396
        falling, holding = ("decision_b", "decision") if positive else ("decision", "decision_b")
        losing = "outn" if positive else "outp"
        after = time >= start
        if cycle == skip_fall:
            continue
        out = (time >= start + output_delay) & (time < end + 0.2e-9)
        waves[losing][out] = low_levels[0 if losing == "outp" else 1]
        if cycle and signs[cycle - 1] == positive:
            continue
        fall = start + delays[positive]
        waves[falling][after] = VDD * edge(time[after], fall - 50e-12, False)
        waves[holding][after] = VDD * edge(time[after], fall - 100e-12, True)
    waves["ramp"] = numpy.linspace(0, VDD, len(time))
    waves["probe_out"] = numpy.where(waves["ramp"] < threshold, VDD, 0.0)
    return time, waves


def test_known_delay():
    time, waves = waveforms({True: 2.0e-9, False: 2.0e-9})
    assert comparator_decision.decision_time(time, waves, VDD) == pytest.approx(1.99e-9, abs=5e-12)


def test_worse_polarity_either_way():
    time, waves = waveforms({True: 2.4e-9, False: 1.2e-9})
    assert comparator_decision.decision_time(time, waves, VDD) == pytest.approx(2.39e-9, abs=5e-12)
    time, waves = waveforms({True: 1.2e-9, False: 2.4e-9})
    assert comparator_decision.decision_time(time, waves, VDD) == pytest.approx(2.39e-9, abs=5e-12)


def test_delay_is_not_halved_or_doubled():
    time, waves = waveforms({True: 1.5e-9, False: 1.5e-9})
    result = comparator_decision.decision_time(time, waves, VDD)
    assert 1.4e-9 < result < 1.6e-9


def test_output_that_never_falls_fails():
    time, waves = waveforms({True: 2e-9, False: 2e-9}, skip_fall=12)
    with pytest.raises(comparator_decision.MeasureError):
        comparator_decision.decision_time(time, waves, VDD)


def test_swapped_latch_outputs_fail():
    time, waves = waveforms({True: 2e-9, False: 2e-9})
    waves["decision"], waves["decision_b"] = waves["decision_b"].copy(), waves["decision"].copy()
    with pytest.raises(comparator_decision.MeasureError):
        comparator_decision.decision_time(time, waves, VDD)


def test_repeated_signs_time_only_the_comparator_output():
    signs = [False, True, True, False, False, True, False, True, True, True, False, False, True, False]
    time, waves = waveforms({True: 2.0e-9, False: 2.5e-9}, signs=signs, output_delay=1.2e-9)
    worst, outputs = comparator_decision.decision_times(time, waves, VDD)
    assert worst == pytest.approx(2.49e-9, abs=5e-12)
    assert outputs["change"] == pytest.approx(1.15e-9, abs=20e-12)
    assert outputs["repeat"] == pytest.approx(1.15e-9, abs=20e-12)


def test_a_sign_that_never_changes_the_latch_fails():
    signs = [False] * 10 + [True] * 4
    time, waves = waveforms({True: 2.0e-9, False: 2.0e-9}, signs=signs)
    with pytest.raises(comparator_decision.MeasureError):
        comparator_decision.decision_times(time, waves, VDD)


def test_an_input_above_one_millivolt_fails():
    time, waves = waveforms({True: 2.0e-9, False: 2.0e-9})
    assert comparator_decision.input_range(time, waves, VDD) == pytest.approx((1e-3, 1e-3))
    waves["inp"] = 0.5 + 1.2 * (waves["inp"] - 0.5)
    waves["inn"] = 0.5 + 1.2 * (waves["inn"] - 0.5)
    with pytest.raises(comparator_decision.MeasureError):
        comparator_decision.decision_time(time, waves, VDD)


def test_latch_margin_takes_the_higher_low_level_either_side():
    time, waves = waveforms({True: 2e-9, False: 2e-9}, low_levels=(0.1, 0.3))
    assert comparator_decision.latch_margin(time, waves, VDD) == pytest.approx(0.3, abs=0.01)
    time, waves = waveforms({True: 2e-9, False: 2e-9}, low_levels=(0.3, 0.1))
    assert comparator_decision.latch_margin(time, waves, VDD) == pytest.approx(0.3, abs=0.01)


def test_vtail_droop():
    time, waves = waveforms({True: 2e-9, False: 2e-9})
    assert comparator_decision.vtail_droop(time, waves, VDD) == pytest.approx(1.0, abs=0.01)


def test_load_current_is_the_weaker_load():
    time, waves = waveforms({True: 2e-9, False: 2e-9})
    assert comparator_decision.load_current(time, waves, VDD) == pytest.approx(20e-6, rel=1e-3)


def test_too_few_cycles_fail():
    time, waves = waveforms({True: 2e-9, False: 2e-9})
    keep = time < 8 * PERIOD
    short = {name: wave[keep] for name, wave in waves.items()}
    with pytest.raises(comparator_decision.MeasureError):
        comparator_decision.decision_time(time[keep], short, VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        comparator_decision.read_waveforms(tmp_path / "none.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "comparator_decision.txt"
    path.write_text("0 1 2\nnot numbers\n")
    with pytest.raises(comparator_decision.MeasureError):
        comparator_decision.read_waveforms(path)


# the bench's load against the synthesised logic

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                         "sg13g2_stdcell.spice")


def readers(text, ports, net):
    """(cell, pin) of every kit cell instance with a pin on net."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or not fields[-1].startswith("sg13g2_"):
            continue
        cell = fields[-1]
        found += [(cell, pin) for pin, node in zip(ports[cell], fields[1:-1]) if node == net]
    return sorted(found)


def test_the_bench_loads_decision_as_the_logic_does():
    ports = read_cell_ports(KIT_CELLS)
    with open(os.path.join(ROOT, "build", "logic", "sar_logic.spice")) as handle:
        logic = readers(handle.read(), ports, "decision")
    with open(os.path.join(ROOT, "benches", "comparator_decision.sp")) as handle:
        bench = readers(handle.read(), ports, "decision")
    assert len(logic) >= 8
    assert bench == logic
