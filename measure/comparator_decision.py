#!/usr/bin/env python3
"""Decision time, latch margin, vtail droop and load current of the comparator_decision bench."""

import os
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import comparator_devices, comparator_threshold_step  # noqa: E402
from measure.waveforms import MeasureError, crossings, read_wrdata, spans  # noqa: E402

COLUMNS = [
    "reset_b", "amplify", "decision", "decision_b", "outp", "outn", "inp", "inn",
    "vtail", "ramp", "probe_out", "supply_current", "load_n_current", "load_p_current",
]
# the first conversion's ten evaluations warm up, the second conversion's are judged
SETTLE_CYCLES = 10
LOW_WINDOW = 1e-9
DROOP_LEAD = 0.1e-9
LEAST_INPUT = 0.25e-3
# a larger input would flatter the 1 mV row
MOST_INPUT = 1.1e-3


def read_waveforms(path):
    return read_wrdata(path, COLUMNS)


def value_at(time, signal, moment):
    return float(numpy.interp(moment, time, signal))


def cycles(time, waves, vdd):
    """(start, end) of every evaluation, from reset_b rising to reset_b falling."""
    return spans(crossings(time, waves["reset_b"], vdd / 2, True), crossings(time, waves["reset_b"], vdd / 2, False))


def judged_cycles(time, waves, vdd):
    found = cycles(time, waves, vdd)
    if len(found) <= SETTLE_CYCLES:
        raise MeasureError(f"{len(found)} evaluations, more than {SETTLE_CYCLES} needed")
    return found[SETTLE_CYCLES:]


def decision(time, waves, vdd, start, end):
    """Times from reset_b rising to the latch output that must fall and to the losing comparator
    output, each crossing 0.1 vdd, and the input's sign.

    With inp above inn the comparator pulls outn low, the latch sets decision, and decision_b falls.
    Where the input repeats the last sign the latch output is low already, and its time is None."""
    difference = input_difference(time, waves, start)
    if abs(difference) < LEAST_INPUT:
        raise MeasureError(f"input of {difference * 1e3:.3f} mV at {start * 1e9:.2f} ns has no clear sign")
    if abs(difference) > MOST_INPUT:
        raise MeasureError(f"input of {difference * 1e3:.3f} mV at {start * 1e9:.2f} ns is above {MOST_INPUT * 1e3:g} mV")
    positive = difference > 0
    falling, holding = ("decision_b", "decision") if positive else ("decision", "decision_b")
    losing = "outn" if positive else "outp"
    if value_at(time, waves[holding], end) < 0.9 * vdd or value_at(time, waves[falling], end) > 0.1 * vdd:
        raise MeasureError(f"the latch does not hold the decision at {end * 1e9:.2f} ns")
    output = crossings(time, waves[losing], 0.1 * vdd, False)
    output = output[(output > start) & (output < end)]
    if not len(output):
        raise MeasureError(f"{losing} does not fall in the evaluation at {start * 1e9:.2f} ns")
    if value_at(time, waves[falling], start) < vdd / 2:
        return None, output[0] - start, positive
    found = crossings(time, waves[falling], 0.1 * vdd, False)
    found = found[(found > start) & (found < end)]
    if not len(found):
        raise MeasureError(f"{falling} does not fall in the evaluation at {start * 1e9:.2f} ns")
    return found[0] - start, output[0] - start, positive


def input_difference(time, waves, moment):
    return value_at(time, waves["inp"], moment) - value_at(time, waves["inn"], moment)


def input_range(time, waves, vdd):
    """Smallest and largest input magnitude at the start of the judged evaluations."""
    sizes = [abs(input_difference(time, waves, start)) for start, _ in judged_cycles(time, waves, vdd)]
    return min(sizes), max(sizes)


def decision_times(time, waves, vdd):
    """Worst latch decision over the judged changes of sign, and worst comparator output over the
    changes and over the repeats. Both signs must change the latch."""
    worst = {True: None, False: None}
    outputs = {"change": None, "repeat": None}
    for start, end in judged_cycles(time, waves, vdd):
        delay, output, positive = decision(time, waves, vdd, start, end)
        kind = "repeat" if delay is None else "change"
        outputs[kind] = output if outputs[kind] is None else max(outputs[kind], output)
        if delay is not None and (worst[positive] is None or delay > worst[positive]):
            worst[positive] = delay
    if None in worst.values():
        raise MeasureError("the judged cycles do not change the latch with both input signs")
    return max(worst.values()), outputs


def decision_time(time, waves, vdd):
    return decision_times(time, waves, vdd)[0]


def latch_threshold(time, waves, vdd):
    found = crossings(time, waves["probe_out"], vdd / 2, False)
    if not len(found):
        raise MeasureError("the spare NAND never switched")
    return value_at(time, waves["ramp"], found[0])


def low_levels(time, waves, vdd):
    """Highest level of each comparator output in the last LOW_WINDOW of its losing evaluations."""
    levels = {"outp": None, "outn": None}
    for start, end in judged_cycles(time, waves, vdd):
        difference = input_difference(time, waves, start)
        losing = "outn" if difference > 0 else "outp"
        window = (time >= end - LOW_WINDOW) & (time <= end)
        if not numpy.any(window):
            raise MeasureError(f"no samples in the last {LOW_WINDOW * 1e9:.1f} ns before {end * 1e9:.2f} ns")
        level = float(waves[losing][window].max())
        if levels[losing] is None or level > levels[losing]:
            levels[losing] = level
    if None in levels.values():
        raise MeasureError("one output never lost in the judged cycles")
    return levels


def latch_margin(time, waves, vdd):
    threshold = latch_threshold(time, waves, vdd)
    return threshold - max(low_levels(time, waves, vdd).values())


def vtail_droop(time, waves, vdd):
    """Largest drop of vtail from just before reset_b rises to the fall of amplify, in percent."""
    amplify_falls = crossings(time, waves["amplify"], vdd / 2, False)
    worst = None
    for start, end in judged_cycles(time, waves, vdd):
        fall = amplify_falls[(amplify_falls > start) & (amplify_falls < end)]
        if not len(fall):
            raise MeasureError(f"amplify does not fall in the evaluation at {start * 1e9:.2f} ns")
        before = value_at(time, waves["vtail"], start - DROOP_LEAD)
        window = (time >= start) & (time <= fall[0])
        lowest = min(float(waves["vtail"][window].min()), value_at(time, waves["vtail"], fall[0]))
        droop = (before - lowest) / before * 100
        if worst is None or droop > worst:
            worst = droop
    return worst


def load_current(time, waves, vdd):
    """Current of the weaker load as amplify falls, the least over the judged cycles."""
    amplify_falls = crossings(time, waves["amplify"], vdd / 2, False)
    least = None
    for start, end in judged_cycles(time, waves, vdd):
        fall = amplify_falls[(amplify_falls > start) & (amplify_falls < end)]
        if not len(fall):
            raise MeasureError(f"amplify does not fall in the evaluation at {start * 1e9:.2f} ns")
        current = min(abs(value_at(time, waves[name], fall[0])) for name in ("load_n_current", "load_p_current"))
        if least is None or current < least:
            least = current
    return least


def supply_power(time, waves, vdd):
    """Average power of the comparator branch over the judged cycles, firing every cycle."""
    judged = judged_cycles(time, waves, vdd)
    period = judged[1][0] - judged[0][0] if len(judged) > 1 else None
    if period is None:
        raise MeasureError("one judged cycle gives no period")
    window = (time >= judged[0][0]) & (time <= judged[0][0] + period * (len(judged) - 1))
    average = numpy.trapezoid(waves["supply_current"][window], time[window]) / (period * (len(judged) - 1))
    return vdd * average


def load_currents(netlist_text):
    """ngspice lines that sum the drain current of every finger of each load into one vector."""
    devices = comparator_devices.mos_devices(netlist_text)
    probes, lines = [], []
    for name, vector in (("m7", "load_n_current"), ("m8", "load_p_current")):
        fingers = [f"{comparator_devices.probe(finger)}[ids]" for finger in comparator_devices.role(devices, name)]
        probes += fingers
        lines.append(f"let {vector} = {' + '.join(fingers)}")
    return probes, lines


def deck(template, header, netlist, netlist_text, kit_cells=None):
    """The bench deck with the run's header and cells, saving and writing the load currents.

    kit_cells is a file of the standard cells that the bench's stand-ins need beyond the blocks'."""
    probes, sums = load_currents(netlist_text)
    lines = template.splitlines()
    body = [lines[0], f".include {header}", f".include {netlist}"] + ([f".include {kit_cells}"] if kit_cells else [])
    for line in lines[1:]:
        if line.startswith("save "):
            line += " " + " ".join(probes)
        if line.startswith("wrdata "):
            body += sums
            line += " load_n_current load_p_current"
        body.append(line)
    return "\n".join(body) + "\n"


def simulate(folder):
    """Run the deck in folder through the netlist that signoff gives, layout or schematic."""
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    with open(os.path.join(root, "benches", "comparator_decision.sp")) as handle:
        template = handle.read()
    with open(netlist) as handle:
        netlist_text = handle.read()
    cells = comparator_threshold_step.write_kit_cells(folder, [template, netlist_text])
    comparator_devices.simulate(folder, deck(template, header, netlist, netlist_text, cells))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    if "--simulate" in sys.argv:
        simulate(folder)
    time, waves = read_waveforms(os.path.join(folder, "comparator_decision.txt"))
    worst, outputs = decision_times(time, waves, vdd)
    print(f"decision_time_ns = {worst * 1e9:.4f}")
    for kind, value in outputs.items():
        if value is not None:
            print(f"{kind}_output_ns = {value * 1e9:.4f}")
    smallest, largest = input_range(time, waves, vdd)
    print(f"input_min_mv = {smallest * 1e3:.4f}")
    print(f"input_max_mv = {largest * 1e3:.4f}")
    print(f"latch_threshold_mv = {latch_threshold(time, waves, vdd) * 1e3:.1f}")
    print(f"latch_margin_mv = {latch_margin(time, waves, vdd) * 1e3:.1f}")
    print(f"vtail_droop_pct = {vtail_droop(time, waves, vdd):.3f}")
    print(f"load_current_ua = {load_current(time, waves, vdd) * 1e6:.2f}")
    print(f"comparator_power_uw = {supply_power(time, waves, vdd) * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, comparator_devices.DeviceError, OSError, KeyError, ValueError) as error:
        sys.exit(f"comparator_decision: {error}")
