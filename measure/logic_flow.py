#!/usr/bin/env python3
"""Figures of sar_logic after the OpenROAD flow, from its route log and one timing report per corner."""

import argparse
import math
import re
import sys

CORNERS = ("slow", "fast")
DESIGN_RULES = ("max_slew", "max_capacitance", "max_fanout")
SECTIONS = ("check_setup", "setup paths", "hold paths", "design rules", "worst slack", "end")


class FlowError(Exception):
    pass


def last_count(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no {what} in the route log")
    return int(found[-1])


def read_route_log(text):
    """Routing and antenna violations left after detailed routing, the last count of each."""
    errors = [line for line in text.splitlines() if line.startswith("[ERROR")]
    if errors:
        raise FlowError(f"the route log has errors: {errors[0]}")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowError("detailed routing did not complete")
    return {
        "routing_violations": last_count(text, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$",
                                         "count of routing violations"),
        "antenna_violations": last_count(text, r"\[INFO ANT-0002\] Found (\d+) net violations\.$",
                                         "count of antenna nets"),
    }


def sections(text):
    """Lines of the report under each '== NAME' heading."""
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith("== "):
            current = line[3:].strip()
            if current in found:
                raise FlowError(f"section {current} appears twice")
            found[current] = []
        elif current is not None:
            found[current].append(line)
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise FlowError(f"sections missing: {', '.join(missing)}")
    return found


def one_value(lines, pattern, what, kind=float):
    values = [match.group(1) for line in lines if (match := re.fullmatch(pattern, line.strip()))]
    if len(values) != 1:
        raise FlowError(f"{len(values)} lines of {what}, not one")
    try:
        value = kind(values[0])
    except ValueError as error:
        raise FlowError(f"{what} is not a number: {values[0]}") from error
    if not math.isfinite(value):
        raise FlowError(f"{what} is {values[0]}, so no path was timed")
    return value


def read_corner(text):
    """Corner name, worst setup and hold slack (ns) and design-rule counts of one timing report."""
    errors = [line for line in text.splitlines() if line.startswith(("[ERROR", "Error"))]
    if errors:
        raise FlowError(f"the timing report has errors: {errors[0]}")
    names = re.findall(r"^corner (\S+)$", text, re.MULTILINE)
    if len(names) != 1:
        raise FlowError(f"{len(names)} corner lines, not one")
    parts = sections(text)

    # every endpoint constrained
    warnings = [line.strip() for line in parts["check_setup"] if line.strip()]
    if warnings:
        raise FlowError(f"check_setup at {names[0]}: {warnings[0]}")

    corner = {"name": names[0]}
    corner["setup"] = one_value(parts["worst slack"], r"worst slack max (\S+)", "worst setup slack")
    corner["hold"] = one_value(parts["worst slack"], r"worst slack min (\S+)", "worst hold slack")
    for rule in DESIGN_RULES:
        corner[rule] = one_value(parts["design rules"], rf"{rule}_violations (\S+)", f"{rule} violations", int)
        if corner[rule] < 0:
            raise FlowError(f"{rule} violations at {names[0]} are negative")
    return corner


def figures(route, corners):
    """Figure lines in print order; the three judged ones last."""
    names = [corner["name"] for corner in corners]
    if sorted(names) != sorted(CORNERS):
        raise FlowError(f"corners {', '.join(names)}, not one each of {', '.join(CORNERS)}")
    lines = [(name, value) for name, value in route.items()]
    for rule in DESIGN_RULES:
        lines.append((f"{rule}_violations", sum(corner[rule] for corner in corners)))
    for corner in corners:
        lines.append((f"setup_slack_{corner['name']}_ns", corner["setup"]))
        lines.append((f"hold_slack_{corner['name']}_ns", corner["hold"]))
    violations = sum(route.values()) + sum(corner[rule] for corner in corners for rule in DESIGN_RULES)
    lines.append(("violations", violations))
    lines.append(("setup_slack_ns", min(corner["setup"] for corner in corners)))
    lines.append(("hold_slack_ns", min(corner["hold"] for corner in corners)))
    return lines


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise FlowError(f"{path} can't be read: {error.strerror}") from error
    if not text.strip():
        raise FlowError(f"{path} is empty")
    return text


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True, help="ORFS log of detailed routing (5_2_route.log)")
    parser.add_argument("reports", nargs="+", help="timing report of each corner, from flow/sta.tcl")
    options = parser.parse_args(arguments)

    route = read_route_log(read_text(options.route_log))
    corners = []
    for path in options.reports:
        try:
            corners.append(read_corner(read_text(path)))
        except FlowError as error:
            raise FlowError(f"{path}: {error}") from error
    for name, value in figures(route, corners):
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"logic_flow: {error}")
