#!/usr/bin/env python3
"""Compile and run the logic testbenches in Icarus, and print their figures."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ["model_parameters.sv", "sampler_model.sv", "cdac_model.sv", "comparator_model.sv",
         "sr_latch_model.sv", "sar_adc_model.sv"]
KIT_CELLS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]
IDEAL = "tests/cases/logic_ideal_parameters.txt"
LATE = "tests/cases/logic_late_parameters.txt"
SIM_FIGURES = ["failures", "conversions", "late_decisions"]
RESET_FIGURES = ["checks", "unknown_start", "unknown_outputs"]
RESET_INSTANCES = 3
COMPILE_SECONDS = 300
RUN_SECONDS = 900


class BenchError(Exception):
    pass


def parse_figures(text, names):
    """Each name must stand on exactly one line as 'name = count'."""
    found = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        name = line.split("=", 1)[0].strip()
        if name not in names:
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\d+)\s*", line)
        if not match:
            raise BenchError(f"garbled figure line: {line!r}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure line for {', '.join(missing)}")
    return found


def judge_reset(text):
    """Figures of the reset test, which counts only if every instance started unknown."""
    reset = parse_figures(text, RESET_FIGURES)
    if reset["checks"] == 0:
        raise BenchError("the reset test checked nothing")
    if reset["unknown_start"] != RESET_INSTANCES:
        raise BenchError("the reset test did not start every instance from unknown registers")
    return reset


def run_step(command, log, seconds):
    """Run one tool, keep its output in log, and return that output."""
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError as error:
        raise BenchError(f"cannot start {command[0]}: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} ran past {seconds} s, see {log}") from error
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}, see {log}")
    if "FATAL" in output:
        raise BenchError(f"{command[0]} stopped on a fatal error, see {log}")
    return output


def sources(bench):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    files = [ROOT / "model" / name for name in MODEL] + [ROOT / "rtl/sar_logic.sv"]
    files += [kit / name for name in KIT_CELLS] + [ROOT / "benches" / f"{bench}.sv"]
    for path in files:
        if not path.is_file():
            raise BenchError(f"missing source {path}")
    return [str(path) for path in files]


def compile_bench(bench, folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog or vvp not found on PATH")
    image = folder / f"{bench}.vvp"
    # -gno-specify because Icarus cannot read the kit cells' specify blocks
    run_step(["iverilog", "-g2012", "-gno-specify", "-o", str(image)] + sources(bench),
             folder / f"{bench}.compile.log", COMPILE_SECONDS)
    return image


def simulate(image, log, parameters, options):
    if not (ROOT / parameters).is_file():
        raise BenchError(f"missing parameter file {parameters}")
    command = ["vvp", "-n", str(image), f"+parameters={ROOT / parameters}", "+noise=0"] + options
    started = time.monotonic()
    output = run_step(command, log, RUN_SECONDS)
    return output, time.monotonic() - started


def measure(folder, conversions, late_conversions):
    folder.mkdir(parents=True, exist_ok=True)
    sim_image = compile_bench("logic_sim", folder)
    reset_image = compile_bench("logic_reset", folder)

    runs = {
        "ideal": (IDEAL, [f"+conversions={conversions}", "+seed=1", "+resets=4"]),
        "late": (LATE, [f"+conversions={late_conversions}", "+seed=2", "+resets=2", "+late_inputs"]),
    }
    totals = dict.fromkeys(SIM_FIGURES, 0)
    for name, (parameters, options) in runs.items():
        output, seconds = simulate(sim_image, folder / f"{name}.log", parameters, options)
        figures = parse_figures(output, SIM_FIGURES)
        print(f"logic_sim: {name} run, {figures['conversions']} conversions in {seconds:.1f} s", file=sys.stderr)
        for key in SIM_FIGURES:
            totals[key] += figures[key]

    output, seconds = simulate(reset_image, folder / "reset.log", IDEAL, [])
    reset = judge_reset(output)
    print(f"logic_sim: reset test, {reset['checks']} checks in {seconds:.1f} s", file=sys.stderr)
    return {**totals, "unknown_outputs": reset["unknown_outputs"]}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--conversions", type=int, default=2000)
    parser.add_argument("--late-conversions", type=int, default=500)
    options = parser.parse_args(arguments)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic_sim")
    try:
        figures = measure(folder, options.conversions, options.late_conversions)
    except BenchError as error:
        print(f"logic_sim: {error}", file=sys.stderr)
        return 1
    for name in ["failures", "conversions", "late_decisions", "unknown_outputs"]:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
