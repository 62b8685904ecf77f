#!/usr/bin/env python3
"""The model bench: block runs at the corner, the real-number model's records, and the eight
conversions of adc_codes again as transistors for the agreement."""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import adc_codes, comparator_devices, linearity, model_parameters, offset_sensitivity  # noqa: E402
from measure.waveforms import MeasureError  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
SOURCES = ["model_parameters.sv", "sampler_model.sv", "cdac_model.sv", "comparator_model.sv",
           "sr_latch_model.sv", "sar_adc_model.sv"]
KIT_VERILOG = ["sg13g2_stdcell.v", "sg13g2_udp.v"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", re.IGNORECASE)

RATE = 5e6
SINE_POINTS = 4096
SINE_CYCLES = 2039
SINE_LEVEL_DB = -0.5
RAMP_HITS = 200
RAMP_OVERRANGE = 1.01
MISMATCH_DRAW = 1
NOISE_SEED = 1


def compile_model(folder):
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    sources = [os.path.join(ROOT, "model", name) for name in SOURCES]
    sources += [os.path.join(ROOT, "rtl", "sar_logic.sv"), os.path.join(ROOT, "benches", "model_records.sv")]
    sources += [os.path.join(kit, name) for name in KIT_VERILOG]
    target = os.path.join(folder, "model_records.vvp")
    # Icarus can't read the kit cells' specify blocks, and the model needs none of their timing
    done = subprocess.run(["iverilog", "-g2012", "-gno-specify", "-s", "model_records", "-o", target] + sources,
                          capture_output=True, text=True)
    if done.returncode != 0 or not os.path.exists(target):
        raise MeasureError(f"iverilog failed: {done.stderr.strip()[-2000:]}")
    return target


def record(folder, program, parameters, name, options):
    """Codes of one record of the model, in conversion order."""
    path = os.path.join(folder, f"{name}.codes")
    command = ["vvp", "-n", program, f"+parameters={parameters}", f"+output={path}"] + options
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or "$finish called" not in done.stdout + done.stderr:
        raise MeasureError(f"the model's {name} record failed, see {name}.log")
    codes = numpy.loadtxt(path, dtype=int, ndmin=1)
    return codes


def ramp_options(vref, hits):
    full_scale = 2 * vref
    conversions = int(numpy.ceil(hits * 2**linearity.BITS * RAMP_OVERRANGE))
    return ["+record=ramp", f"+conversions={conversions}",
            f"+low={-RAMP_OVERRANGE * full_scale / 2:.9f}", f"+high={RAMP_OVERRANGE * full_scale / 2:.9f}"]


def sine_options(vref, cycles):
    amplitude = vref * 10**(SINE_LEVEL_DB / 20)
    return ["+record=sine", f"+conversions={SINE_POINTS}", f"+cycles={cycles}", f"+amplitude={amplitude:.9f}"]


def case_inputs(vref):
    """Differential inputs of adc_codes: the code centres of its test case."""
    case = os.path.join(ROOT, "tests", "cases", "adc_codes.spice")
    return adc_codes.read_expected(case), [(code - 511.5) * vref / 512 for code in adc_codes.read_expected(case)]


def draw_figures(folder, program, parameters, vref, draw, hits, tones):
    """Worst DNL and INL of the ramp and (SNDR, SFDR, ENOB) of each tone, for one mismatch draw."""
    seeds = [f"+mismatch_seed={draw}", f"+noise_seed={NOISE_SEED}"]
    codes = record(folder, program, parameters, f"ramp{draw}", ramp_options(vref, hits) + seeds)
    dnl, inl, mean = linearity.dnl_inl(codes)
    numpy.savetxt(os.path.join(folder, f"ramp{draw}_dnl_inl.txt"), numpy.column_stack([dnl, inl]), fmt="%.5f")
    sines = []
    for tone in tones:
        codes = record(folder, program, parameters, f"sine{draw}_{tone}", sine_options(vref, tone) + seeds)
        sines.append(linearity.sine_figures(codes, tone))
    return float(numpy.abs(dnl).max()), float(numpy.abs(inl).max()), mean, sines


def start_transistors(folder):
    """adc_codes.sp again, with this run's header and cells, in its own folder."""
    os.makedirs(folder, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    log = open(os.path.join(folder, "run.out"), "w")
    return subprocess.Popen([sys.executable, os.path.join(ROOT, "measure", "comparator_threshold_step.py")],
                            cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT, text=True), log


def transistor_figures(process, log, folder):
    process.wait()
    log.close()
    with open(os.path.join(folder, "run.out")) as handle:
        text = handle.read()
    if process.returncode != 0:
        raise MeasureError(f"the transistor run failed: {text.strip()[-500:]}")
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found[1]] = float(found[2])
    codes = [figures.get(f"code{index}") for index in range(1, adc_codes.CONVERSIONS + 1)]
    if None in codes or "power_uw" not in figures:
        raise MeasureError("the transistor run printed no eight codes and power")
    return [int(code) for code in codes], figures["power_uw"]


def agreement(model, transistors):
    if len(model) != len(transistors):
        raise MeasureError(f"{len(model)} model codes against {len(transistors)} transistor codes")
    return max(abs(int(first) - int(second)) for first, second in zip(model, transistors))


def block_parameters(folder, path):
    """Block runs at the corner; their parameters go to path, and their own figures are printed."""
    os.makedirs(folder, exist_ok=True)
    values, figures = model_parameters.measure(folder)
    model_parameters.write_parameters(path, values)
    for name in ("comparator_threshold_v", "comparator_noise_v", "decision_t1mv_s", "decision_tau_s"):
        print(f"{name} = {values[name]:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--alone", action="store_true", help="the model without the transistor run")
    parser.add_argument("--parameters", help="a parameter file in place of the block runs")
    parser.add_argument("--ramp-hits", type=int, default=RAMP_HITS)
    parser.add_argument("--draws", type=int, default=1, help="mismatch draws, from draw 1 on")
    parser.add_argument("--tones", default=str(SINE_CYCLES), help="sine cycles in the record, comma separated")
    parser.add_argument("--workers", type=int, default=1, help="mismatch draws recorded at once, one thread each")
    options = parser.parse_args()

    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    transistors = None
    if not options.alone:
        transistors = start_transistors(os.path.join(folder, "transistors"))

    parameters = os.path.join(folder, "model_parameters.txt")
    if options.parameters:
        shutil.copyfile(options.parameters, parameters)
    else:
        block_parameters(os.path.join(folder, "blocks"), parameters)
    vref = model_parameters.read_parameters(parameters)["vref_v"]

    program = compile_model(folder)
    expected, inputs = case_inputs(vref)
    with open(os.path.join(folder, "case_inputs.txt"), "w") as handle:
        handle.writelines(f"{value:.9f}\n" for value in inputs)
    plain = ["+noise=0", f"+inputs={os.path.join(folder, 'case_inputs.txt')}", "+record=codes"]
    model_codes = record(folder, program, parameters, "case", plain)
    for index, code in enumerate(model_codes, start=1):
        print(f"model_code{index} = {code}")

    # the figures of the specification take the worst mismatch draw
    tones = [int(tone) for tone in options.tones.split(",")]
    draws = range(MISMATCH_DRAW, MISMATCH_DRAW + options.draws)
    with concurrent.futures.ThreadPoolExecutor(options.workers) as pool:
        results = list(pool.map(lambda draw: draw_figures(folder, program, parameters, vref, draw, options.ramp_hits,
                                                          tones), draws))
    worst = {"dnl_lsb": 0.0, "inl_lsb": 0.0, "sndr_db": numpy.inf, "sfdr_db": numpy.inf, "enob_bits": numpy.inf}
    for draw, (dnl, inl, hits, sines) in zip(draws, results):
        print(f"draw{draw}_dnl_lsb = {dnl:.4f}")
        print(f"draw{draw}_inl_lsb = {inl:.4f}")
        worst["dnl_lsb"] = max(worst["dnl_lsb"], dnl)
        worst["inl_lsb"] = max(worst["inl_lsb"], inl)
        for tone, (sndr, sfdr, enob) in zip(tones, sines):
            print(f"draw{draw}_tone{tone}_sndr_db = {sndr:.2f}")
            worst["sndr_db"] = min(worst["sndr_db"], sndr)
            worst["sfdr_db"] = min(worst["sfdr_db"], sfdr)
            worst["enob_bits"] = min(worst["enob_bits"], enob)
    print(f"mismatch_draw = {MISMATCH_DRAW}")
    print(f"noise_seed = {NOISE_SEED}")
    print(f"ramp_hits = {hits:.1f}")
    print(f"dnl_lsb = {worst['dnl_lsb']:.4f}")
    print(f"inl_lsb = {worst['inl_lsb']:.4f}")
    print(f"sndr_db = {worst['sndr_db']:.2f}")
    print(f"sfdr_db = {worst['sfdr_db']:.2f}")
    print(f"enob_bits = {worst['enob_bits']:.3f}")

    if transistors:
        transistor_codes, power = transistor_figures(*transistors, os.path.join(folder, "transistors"))
        for index, code in enumerate(transistor_codes, start=1):
            print(f"transistor_code{index} = {code}")
        print(f"agreement_lsb = {agreement(model_codes, transistor_codes)}")
        print(f"power_uw = {power:.2f}")
        print(f"walden_fj = {linearity.walden(power * 1e-6, worst['enob_bits'], RATE) * 1e15:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, model_parameters.MeasureError, comparator_devices.DeviceError, offset_sensitivity.MeasureError,
            OSError, KeyError, ValueError, numpy.linalg.LinAlgError) as error:
        sys.exit(f"model: {error}")
