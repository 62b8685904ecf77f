#!/usr/bin/env python3
"""Offset sigma predicted from 1% threshold and mobility steps, one matched device at a time."""

import concurrent.futures
import os
import re
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import comparator_devices, comparator_offset  # noqa: E402

# one device of each matched pair, with its partner, as roles of measure/comparator_devices.py
PAIRS = [("m1", "m2"), ("m7", "m8"), ("m3", "m4"), ("m3b", "m4b"), ("m5", "m6"), ("m5b", "m6b"),
         ("m13", "m15"), ("m14", "m16")]

# kit mismatch: threshold in V um, mobility as a fraction um
MISMATCH = {"nmos": (3.9e-3, 0.005), "pmos": (2.2e-3, 0.0033)}
STEP = 0.01
WORKERS = 2
# third ramp around the fine result, so that the small sensitivities are not lost in its 0.2 mV steps
CLOSE_SPAN = 0.25e-3


class MeasureError(Exception):
    pass


def matched_devices(netlist_text):
    """Every finger of each paired role, found by its nets."""
    devices = comparator_devices.mos_devices(netlist_text)
    return {name: comparator_devices.role(devices, name) for pair in PAIRS for name in pair}


def step_alters(fingers, parameter, value):
    """One alter a finger, so a drawn device split into fingers moves as a whole."""
    return [f"alter {comparator_devices.probe(finger)}[{parameter}] = {value:.6g}" for finger in fingers]


def deck(template, header, netlist, alters):
    """benches/comparator_offset.sp with the run's header and cells, and the alters after every reset."""
    lines = template.splitlines()
    body = [f"offset_sensitivity: {lines[0]}", f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        body.append(line)
        if line.strip() in ("set num_threads=1", "reset"):
            body += alters
    return "\n".join(body) + "\n"


def close_deck(text, center, alters):
    """One ramp of CLOSE_SPAN around center, from a deck that deck() made."""
    text = re.sub(r"(?m)^\.param center=.*$", f".param center={center:.6g}", text)
    text = re.sub(r"(?m)^\.param span=.*$", f".param span={CLOSE_SPAN:.6g}", text)
    control = ["set num_threads=1", *alters, "tran 50p 265n",
               "wrdata comparator_offset.txt v(reset_b) v(q) v(qb) v(inp) v(inn)"]
    return re.sub(r"(?ms)^\.control$.*?^\.endc$", lambda _: "\n".join([".control", *control, ".endc"]), text)


def simulate(path, text):
    return comparator_devices.simulate(path, text, log="run.log")


def trip(path, vdd):
    time, waves = comparator_offset.read_waveforms(os.path.join(path, "comparator_offset.txt"))
    return comparator_offset.trip_point(comparator_offset.decisions(time, waves, vdd))[0]


def run(folder, name, text, alters, vdd):
    """Offset in V after the coarse, fine and close ramps; any failure stops the whole bench."""
    path = os.path.join(folder, name)
    log = simulate(path, text)
    close = os.path.join(path, "close")
    simulate(close, close_deck(text, trip(path, vdd), alters))
    return trip(close, vdd), log


def thresholds(log, names, found):
    """Threshold of each role's first finger, from the nominal run's print."""
    values = {}
    for name in names:
        vector = f"{comparator_devices.probe(found[name][0])}[vth]"
        match = re.search(rf"(?m)^{re.escape(vector)}\s*=\s*(\S+)", log)
        if not match:
            raise MeasureError(f"the nominal run printed no threshold for {name}")
        values[name] = abs(float(match[1]))
    return values


def combine(sensitivities, found):
    """Each pair's sigma contribution in V, and the total.

    The two devices of a pair draw independently with the kit's sigma for their area and have
    opposite sensitivities, so each pair adds 2 (S sigma)^2 to the variance of the offset."""
    contributions = {}
    for name, (threshold_slope, mobility_slope) in sensitivities.items():
        kind = found[name][0]["kind"]
        gate_area = comparator_devices.area(found[name])
        threshold_sigma, mobility_sigma = (value / numpy.sqrt(gate_area) for value in MISMATCH[kind])
        contributions[name] = numpy.sqrt(2 * ((threshold_slope * threshold_sigma) ** 2 + (mobility_slope * mobility_sigma) ** 2))
    total = float(numpy.sqrt(sum(value**2 for value in contributions.values())))
    return contributions, total


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
    with open(os.path.join(root, "benches", "comparator_offset.sp")) as handle:
        template = handle.read()
    with open(netlist) as handle:
        found = matched_devices(handle.read())

    listing = " ".join(f"{comparator_devices.probe(found[name][0])}[vth]" for name, _ in PAIRS)
    nominal_alters = ["op", f"print {listing}"]
    nominal, log = run(folder, "nominal", deck(template, header, netlist, nominal_alters), [], vdd)
    vth = thresholds(log, [name for name, _ in PAIRS], found)

    jobs = {}
    for name, _ in PAIRS:
        jobs[(name, "delvto")] = step_alters(found[name], "delvto", STEP * vth[name])
        jobs[(name, "factuo")] = step_alters(found[name], "factuo", 1 + STEP)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {key: pool.submit(run, folder, f"{key[0]}_{key[1]}", deck(template, header, netlist, alters), alters, vdd)
                   for key, alters in jobs.items()}
        offsets = {key: future.result()[0] for key, future in futures.items()}

    sensitivities = {}
    for name, _ in PAIRS:
        threshold_slope = (offsets[(name, "delvto")] - nominal) / (STEP * vth[name])
        mobility_slope = (offsets[(name, "factuo")] - nominal) / STEP
        sensitivities[name] = (threshold_slope, mobility_slope)
        print(f"{name}_vth_sensitivity = {threshold_slope:.4f}")
        print(f"{name}_mobility_sensitivity_mv = {mobility_slope * 1e3:.3f}")
    contributions, total = combine(sensitivities, found)
    for name, partner in PAIRS:
        print(f"{name}_{partner}_sigma_mv = {contributions[name] * 1e3:.4f}")
    print(f"nominal_vos_mv = {nominal * 1e3:.4f}")
    print(f"vos_sigma_mv = {total * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, comparator_devices.DeviceError, comparator_offset.MeasureError, OSError, KeyError,
            ValueError) as error:
        sys.exit(f"offset_sensitivity: {error}")
