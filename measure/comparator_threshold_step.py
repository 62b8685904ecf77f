#!/usr/bin/env python3
"""adc_codes with the threshold of the comparator's M1 stepped, every finger of it found by its nets."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import comparator_devices  # noqa: E402
from measure.waveforms import MeasureError  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
BENCH = os.path.join(ROOT, "benches", "adc_codes.sp")
ALTER = re.compile(r"(?m)^(\s*)alter @n\.(\S+)\.xm1\.nsg13_lv_nmos\[delvto\]\s*=\s*(\S+)\s*$")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", re.IGNORECASE)


def header_parameters(header_text):
    return {match.lower() for match in re.findall(r"(?im)^\.param\s+(\w+)\s*=", header_text)}


def deck(template, header, netlist, header_text, netlist_text):
    """adc_codes.sp with the run's header and cells, M1's alter spread over its fingers.

    Includes are made absolute from the bench folder, and the deck's own defaults of parameters
    that the header sets are dropped, so that --at reaches the run."""
    found = ALTER.search(template)
    if not found:
        raise MeasureError("adc_codes.sp holds no alter of the comparator's M1")
    indent, path, value = found.groups()
    fingers = comparator_devices.role(comparator_devices.mos_devices(netlist_text), "m1")
    alters = "\n".join(f"{indent}alter {comparator_devices.probe(finger, path)}[delvto] = {value}" for finger in fingers)
    text = template[:found.start()] + alters + template[found.end():]

    given = header_parameters(header_text)
    lines = text.splitlines()
    body = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        include = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if include and not os.path.isabs(include[1]):
            line = f".include {os.path.normpath(os.path.join(ROOT, 'benches', include[1]))}"
        parameter = re.match(r"(?i)^\.param\s+(\w+)\s*=", line)
        if parameter and parameter[1].lower() in given:
            continue
        body.append(line)
    return "\n".join(body) + "\n"


def kit_cells(texts, kit_text):
    """The kit's standard cells that the texts instantiate but do not define.

    signoff supplies kit cells only for its listed blocks, and the synthesised logic that
    adc_codes.sp includes uses others."""
    used, defined = set(), set()
    for text in texts:
        used.update(name.lower() for name in re.findall(r"(?im)^\s*x\S*\s.*?\b(sg13g2_\w+)\s*$", text))
        defined.update(name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(sg13g2_\w+)", text))
    blocks = {}
    for block in re.findall(r"(?ims)^\.subckt\s+sg13g2_\w+.*?^\.ends", kit_text):
        blocks[block.split()[1].lower()] = block
    missing = sorted(used - defined)
    absent = [name for name in missing if name not in blocks]
    if absent:
        raise MeasureError(f"the kit defines no {', '.join(absent)}")
    return "\n".join(blocks[name] for name in missing) + "\n"


def write_kit_cells(folder, texts):
    """Writes the kit cells that the texts need into folder and returns the file's path."""
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    with open(kit) as handle:
        cells = kit_cells(texts, handle.read())
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "kit_cells.spice")
    with open(path, "w") as handle:
        handle.write(cells)
    return path


def included(text):
    """Texts of the deck's relative includes, read from the bench folder."""
    texts = []
    for path in re.findall(r"(?im)^\.include\s+(\S+)\s*$", text):
        if not os.path.isabs(path):
            with open(os.path.normpath(os.path.join(ROOT, "benches", path))) as handle:
                texts.append(handle.read())
    return texts


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    texts = []
    for path in (BENCH, header, netlist):
        with open(path) as handle:
            texts.append(handle.read())
    cells = write_kit_cells(folder, included(texts[0]) + [texts[2]])
    text = deck(texts[0], header, netlist, texts[1], texts[2])
    text = text.replace(f".include {netlist}\n", f".include {netlist}\n.include {cells}\n", 1)
    log = comparator_devices.simulate(folder, text)
    for line in log.splitlines():
        if FIGURE.match(line):
            print(line.strip())

    post = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "adc_codes.py")], cwd=ROOT,
                          capture_output=True, text=True)
    sys.stdout.write(post.stdout)
    if post.returncode != 0:
        raise MeasureError(f"measure/adc_codes.py failed: {post.stderr.strip()}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, comparator_devices.DeviceError, OSError, KeyError) as error:
        sys.exit(f"comparator_threshold_step: {error}")
