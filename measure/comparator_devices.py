"""Comparator devices found by their nets, in the schematic netlist or an extracted one.

An extracted netlist renumbers the devices and splits each drawn device into fingers, so the
benches never name an instance. A role is a device type, its gate net and its two channel nets
(either order, since extraction may swap drain and source), and it matches every finger."""

import os
import re
import subprocess

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

ROLES = {
    "m1": ("nmos", "inp", ("core_n", "tail")),
    "m2": ("nmos", "inn", ("core_p", "tail")),
    "m7": ("pmos", "load_gate_n", ("core_n", "vdd")),
    "m8": ("pmos", "load_gate_p", ("core_p", "vdd")),
    "m3": ("nmos", "amplify", ("load_gate_n", "core_n")),
    "m4": ("nmos", "amplify", ("load_gate_p", "core_p")),
    "m3b": ("pmos", "amplify_b", ("load_gate_n", "core_n")),
    "m4b": ("pmos", "amplify_b", ("load_gate_p", "core_p")),
    "m5": ("nmos", "amplify_b", ("load_gate_n", "core_p")),
    "m6": ("nmos", "amplify_b", ("load_gate_p", "core_n")),
    "m5b": ("pmos", "amplify", ("load_gate_n", "core_p")),
    "m6b": ("pmos", "amplify", ("load_gate_p", "core_n")),
    "m13": ("pmos", "core_p", ("sense_p", "vdd")),
    "m15": ("pmos", "core_n", ("sense_n", "vdd")),
    "m14": ("nmos", "tail_gate", ("sense_p", "sink_p")),
    "m16": ("nmos", "tail_gate", ("sense_n", "sink_n")),
}


# lines of an ngspice log that void a run
FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation interrupted|failed!|timestep too small|no such command|"
                     r"^undefined parameter|unable to open input file|^too (few|many) parameters for subcircuit")


class DeviceError(Exception):
    pass


def simulate(folder, text, log="ngspice.log"):
    """Runs the deck text as run.sp in folder and returns its log; a failed run raises DeviceError."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", "run.sp", "-o", log], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, log)) as handle:
        output = handle.read()
    if done.returncode != 0 or FAILURE.search(output):
        raise DeviceError(f"the simulation in {folder} failed, see {log} there")
    return output


def number(text):
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnumk]?)\w*", text.strip().lower())
    if not found:
        raise DeviceError(f"'{text}' is not a SPICE number")
    return float(found[1]) * SUFFIXES.get(found[2], 1)


def joined_lines(text):
    """Lines with SPICE continuations folded in and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def mos_devices(netlist_text, cell="comparator"):
    """Every MOS instance of the cell: name, type, nets (d, g, s, b), width and length in um."""
    inside = False
    found = []
    for line in joined_lines(netlist_text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] not in "xm":
            continue
        positional = [field for field in fields if "=" not in field]
        if len(positional) < 6 or positional[5].lower() not in MODELS:
            continue
        values = {key.lower(): value for key, value in (field.split("=", 1) for field in fields if "=" in field)}
        if "w" not in values or "l" not in values:
            raise DeviceError(f"{fields[0]} has no w or l")
        found.append({
            "name": keyword,
            "kind": MODELS[positional[5].lower()],
            "nets": tuple(net.lower() for net in positional[1:5]),
            "width": number(values["w"]) * 1e6,
            "length": number(values["l"]) * 1e6,
        })
    if not found:
        raise DeviceError(f"the netlist has no MOS device in a {cell} subcircuit")
    return found


def find(devices, kind, gate, channel):
    """Every instance of one type with this gate and these two channel nets, fingers included."""
    wanted = sorted(net.lower() for net in channel)
    return [device for device in devices
            if device["kind"] == kind and device["nets"][1] == gate.lower()
            and sorted((device["nets"][0], device["nets"][2])) == wanted]


def role(devices, name):
    kind, gate, channel = ROLES[name]
    matched = find(devices, kind, gate, channel)
    if not matched:
        raise DeviceError(f"no {kind} with gate {gate} between {channel[0]} and {channel[1]} (the schematic's {name})")
    return matched


def area(matched):
    """Gate area in um^2 of a device, summed over its fingers."""
    return sum(device["width"] * device["length"] for device in matched)


def probe(device, path="xdut"):
    """ngspice vector prefix of one instance under the given instance path."""
    return f"@n.{path}.{device['name']}.nsg13_lv_{device['kind']}"
