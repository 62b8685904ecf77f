#!/usr/bin/env python3
"""Write Yosys's JSON netlist of sar_logic as a SPICE subcircuit of kit standard cells."""

import argparse
import json
import re
import sys


def read_cell_ports(spice_path):
    ports = {}
    with open(spice_path) as spice:
        for line in spice:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    if not ports:
        raise ValueError(f"no subcircuits in {spice_path}")
    return ports


def bit_names(module):
    """Net name of every bit number; ports win over internal names."""
    names = {}
    for port_name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            names[bit] = port_name if len(bits) == 1 else f"{port_name}{index}"
    for net_name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                base = re.sub(r"[^A-Za-z0-9_]", "_", net_name)
                names[bit] = base if len(bits) == 1 else f"{base}_{index}"
    return names


def port_list(module):
    order = []
    for port_name, port in module["ports"].items():
        bits = port["bits"]
        if len(bits) == 1:
            order.append(port_name)
        else:
            # buses are listed from the most significant bit, as in the RTL
            order.extend(f"{port_name}{index}" for index in reversed(range(len(bits))))
    return order


def convert(netlist, top, cell_ports):
    module = netlist["modules"][top]
    names = bit_names(module)

    def net(bit):
        if bit in ("0", "1"):
            raise ValueError("constant driver left in the netlist; hilomap must run before writing")
        if bit not in names:
            names[bit] = f"n{bit}"
        return names[bit]

    lines = [f"* {top}: generated from the Yosys netlist by synth/netlist_to_spice.py, do not edit",
             f".subckt {top} vdd vss " + " ".join(port_list(module))]
    for count, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cell_ports:
            raise ValueError(f"cell {kind} of {instance} is not in the kit's SPICE library")
        nodes = []
        for pin in cell_ports[kind]:
            if pin == "VDD":
                nodes.append("vdd")
            elif pin == "VSS":
                nodes.append("vss")
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise ValueError(f"pin {pin} of {instance} is {len(bits)} bits wide")
                nodes.append(net(bits[0]))
            else:
                raise ValueError(f"pin {pin} of {instance} ({kind}) is unconnected")
        # Yosys's own instance names are long and unstable, so they are numbered instead
        name = f"Xcell{count}" if instance.startswith("$") else "X" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
        lines.append(f"{name} {' '.join(nodes)} {kind}")

    # output ports that are plain copies of another net
    for port_name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            port_net = port_name if len(port["bits"]) == 1 else f"{port_name}{index}"
            if names.get(bit) != port_net:
                raise ValueError(f"port bit {port_net} shares a net with {names.get(bit)}; insert a buffer")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("cells", help="the kit's standard-cell SPICE library")
    parser.add_argument("output")
    parser.add_argument("--top", default="sar_logic")
    arguments = parser.parse_args()
    with open(arguments.json) as source:
        netlist = json.load(source)
    text = convert(netlist, arguments.top, read_cell_ports(arguments.cells))
    with open(arguments.output, "w") as output:
        output.write(text)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        sys.exit(f"netlist_to_spice: {error}")
