#!/usr/bin/env python3
"""Offset sigma predicted from 1% threshold and mobility steps, one matched device at a time."""

import concurrent.futures
import os
import re
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import comparator_offset  # noqa: E402

# one device of each matched pair, with its partner
PAIRS = [("m1", "m2"), ("m7", "m8"), ("m3", "m4"), ("m3b", "m4b"), ("m5", "m6"), ("m5b", "m6b"),
         ("m13", "m15"), ("m14", "m16")]

# kit mismatch: threshold in V um, mobility as a fraction um
MISMATCH = {"nmos": (3.9e-3, 0.005), "pmos": (2.2e-3, 0.0033)}
STEP = 0.01
WORKERS = 2
# third ramp around the fine result, so that the small sensitivities are not lost in its 0.2 mV steps
CLOSE_SPAN = 0.25e-3
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class MeasureError(Exception):
    pass


def number(text):
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnumk]?)\w*", text.strip().lower())
    if not found:
        raise MeasureError(f"'{text}' is not a SPICE number")
    return float(found[1]) * SUFFIXES.get(found[2], 1)


def devices(netlist_text):
    """Type, width and length in um of every MOS device of the comparator subcircuit."""
    body = re.search(r"(?ims)^\.subckt\s+comparator\b(.*?)^\.ends", netlist_text)
    if not body:
        raise MeasureError("the netlist has no comparator subcircuit")
    found = {}
    for line in body[1].splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            found[fields[0].lower()[1:]] = (fields[5][-4:], number(values["w"]) * 1e6, number(values["l"]) * 1e6)
    return found


def probe(name, kind):
    return f"@n.xdut.x{name}.nsg13_lv_{kind}"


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
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, "run.sp"), "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=path, capture_output=True, text=True)
    with open(os.path.join(path, "run.log")) as handle:
        log = handle.read()
    if done.returncode != 0 or re.search(r"(?im)^\s*error\b|simulation interrupted|failed!", log):
        raise MeasureError(f"the simulation in {path} failed, see run.log there")
    return log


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
    values = {}
    for name in names:
        match = re.search(rf"(?m)^{re.escape(probe(name, found[name][0]))}\[vth\]\s*=\s*(\S+)", log)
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
        kind, width, length = found[name]
        threshold_sigma, mobility_sigma = (value / numpy.sqrt(width * length) for value in MISMATCH[kind])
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
        found = devices(handle.read())
    names = [name for pair in PAIRS for name in pair]
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the comparator has no device {', '.join(missing)}")

    listing = " ".join(f"{probe(name, found[name][0])}[vth]" for name, _ in PAIRS)
    nominal_alters = ["op", f"print {listing}"]
    nominal, log = run(folder, "nominal", deck(template, header, netlist, nominal_alters), [], vdd)
    vth = thresholds(log, [name for name, _ in PAIRS], found)

    jobs = {}
    for name, _ in PAIRS:
        device = probe(name, found[name][0])
        jobs[(name, "delvto")] = [f"alter {device}[delvto] = {STEP * vth[name]:.6g}"]
        jobs[(name, "factuo")] = [f"alter {device}[factuo] = {1 + STEP:.6g}"]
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
    except (MeasureError, comparator_offset.MeasureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"offset_sensitivity: {error}")
