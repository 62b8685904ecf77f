#!/usr/bin/env python3
"""Counts the kit's safe-operating-area messages for the named instances in an ngspice log."""

import os
import pathlib
import re
import sys

OPERATING_POINT_DONE = "Initial Transient Solution"
COMPLETE = re.compile(r"^forward_bias_mv = -?[0-9.]+(e[-+]?[0-9]+)?\s*$", re.MULTILINE)
MESSAGE = re.compile(r"^\S*\s*n\.(\S+?)\.\S+: PSP103VA: \w+=\S+ has exceeded \w+_max=\S+", re.MULTILINE)


class LogError(Exception):
    pass


def count_warnings(text, instances):
    """Messages after the operating point whose device sits in one of the instances.

    The Newton iterations of the operating point visit voltages far from any solution,
    so only the transient counts. A converged operating point that breaks a limit is
    still caught at the first time point.
    """
    start = text.find(OPERATING_POINT_DONE)
    if start < 0:
        raise LogError("the log has no transient")
    if not COMPLETE.search(text):
        raise LogError("the log ends before the deck printed its figures")
    prefixes = tuple(name.lower() + "." for name in instances)
    found = 0
    for match in MESSAGE.finditer(text, start):
        if (match.group(1).lower() + ".").startswith(prefixes):
            found += 1
    return found


def main(arguments):
    if not arguments:
        raise SystemExit("usage: soa_count.py INSTANCE...")
    log = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        text = log.read_text(errors="replace")
        warnings = count_warnings(text, arguments)
    except (OSError, LogError) as error:
        raise SystemExit(f"soa_count: {log}: {error}")
    print(f"soa_warnings = {warnings}")


if __name__ == "__main__":
    main(sys.argv[1:])
