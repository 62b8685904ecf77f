import ast
import re

SCHEMATIC = "cells/comparator.sch"
SCRIPT = "layout/comparator.py"


def micron(text):
    return float(text[:-1]) if text.endswith("u") else float(text) * 1e6


def schematic_sizes():
    sizes = {}
    for line in open(SCHEMATIC):
        found = re.search(r"\{name=(\w+) (.*)\}", line)
        if not found or "model=" not in found.group(2):
            continue
        fields = dict(re.findall(r"(\w+)=(\S+)", found.group(2)))
        if fields["model"] == "cap_cmim":
            sizes[found.group(1)] = ("cmim", micron(fields["w"]), micron(fields["l"]), 1)
        else:
            kind = "pmos" if "pmos" in fields["model"] else "nmos"
            sizes[found.group(1)] = (kind, micron(fields["w"]), micron(fields["l"]), int(fields["ng"]))
    return sizes


def script_sizes():
    tree = ast.parse(open(SCRIPT).read())
    for node in tree.body:
        if isinstance(node, ast.Assign) and getattr(node.targets[0], "id", "") == "SIZES":
            return ast.literal_eval(node.value)
    raise AssertionError(f"{SCRIPT} has no SIZES table")


def test_every_drawn_device_is_in_the_schematic():
    drawn, wanted = script_sizes(), schematic_sizes()
    assert set(drawn) == set(wanted)


def test_sizes_agree():
    drawn, wanted = script_sizes(), schematic_sizes()
    for name, (kind, w, l, ng) in wanted.items():
        assert drawn[name][0] == kind, name
        assert abs(drawn[name][1] - w) < 1e-6 and abs(drawn[name][2] - l) < 1e-6, name
        assert drawn[name][3] == ng, name


def test_no_wire_loads_remain_in_a_drawn_schematic():
    assert not re.search(r"name=Cw\d", open(SCHEMATIC).read())
