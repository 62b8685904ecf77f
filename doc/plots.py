#!/usr/bin/env python3
"""Writes the datasheet's curves as PNGs into doc/figures from the run folders that it is given."""

import argparse
import glob
import os
import re
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import linearity  # noqa: E402

FIGURES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "figures")
SIZE = (5.0, 2.8)
RATE = 5e6
CYCLES = 2039


def figure_lines(path):
    with open(path) as handle:
        return {name: float(value) for name, value in
                re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", handle.read())}


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(FIGURES, name), dpi=100)
    pyplot.close(figure)
    print(f"wrote doc/figures/{name}")


def dnl_inl(model):
    table = numpy.loadtxt(os.path.join(model, "ramp1_dnl_inl.txt"))
    codes = numpy.arange(1, table.shape[0] + 1)
    figure, axes = pyplot.subplots(2, 1, figsize=(SIZE[0], 4.0), sharex=True)
    axes[0].plot(codes, table[:, 0], linewidth=0.6)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(codes, table[:, 1], linewidth=0.6)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    for axis in axes:
        axis.grid(alpha=0.3)
    save(figure, "dnl_inl.png")


def spectrum(model):
    codes = numpy.loadtxt(os.path.join(model, f"sine1_{CYCLES}.codes"))
    power = linearity.spectrum(codes, CYCLES)
    decibels = 10 * numpy.log10(power / power[CYCLES] + 1e-20)
    frequency = numpy.arange(power.size) * RATE / codes.size / 1e6
    sndr, sfdr, _ = linearity.sine_figures(codes, CYCLES)
    figure, axis = pyplot.subplots(figsize=SIZE)
    axis.plot(frequency[1:], decibels[1:], linewidth=0.5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_ylim(-130, 5)
    axis.set_title(f"SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, "spectrum.png")


def decision_time(model):
    parameters = dict(line.split() for line in open(os.path.join(model, "model_parameters.txt")) if line.strip())
    points = numpy.loadtxt(os.path.join(model, "blocks", "decision_points.txt"), ndmin=2)
    inputs = numpy.logspace(-4.5, -2.5, 100)
    law = float(parameters["decision_t1mv_s"]) + float(parameters["decision_tau_s"]) * numpy.log(1e-3 / inputs)
    figure, axis = pyplot.subplots(figsize=SIZE)
    axis.semilogx(inputs * 1e3, law * 1e9, linewidth=0.8, label="fitted law")
    axis.semilogx(points[:, 0] * 1e3, points[:, 1] * 1e9, "o", markersize=4, label="comparator, simulated")
    axis.set_xlabel("input (mV)")
    axis.set_ylabel("decision time (ns)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    save(figure, "decision_time.png")


def offsets(folder):
    values = []
    for path in sorted(glob.glob(os.path.join(folder, "*_sample_*", "post.log"))):
        found = figure_lines(path)
        if "vos_mv" not in found:
            sys.exit(f"plots: {path} gives no vos_mv")
        values.append(found["vos_mv"])
    if len(values) < 2:
        sys.exit(f"plots: no offset samples in {folder}")
    values = numpy.array(values)
    figure, axis = pyplot.subplots(figsize=SIZE)
    axis.hist(values, bins=12)
    axis.set_xlabel("offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"{values.size} samples, sigma {values.std(ddof=1):.2f} mV", fontsize=9)
    save(figure, "offset_histogram.png")


def power_split(model):
    with open(os.path.join(model, "transistors", "ngspice.log")) as handle:
        text = handle.read()
    found = {}
    for name in ("supply_power_w", "reference_power_w", "logic_power_w"):
        match = re.search(rf"(?m)^{name}\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", text)
        if not match:
            sys.exit(f"plots: the transistor run's log gives no {name}")
        found[name] = float(match[1])
    supply, reference, logic = (found[name] * 1e6 for name in ("supply_power_w", "reference_power_w", "logic_power_w"))
    parts = {"analog from vdd": supply - logic, "logic": logic, "vref": reference}
    figure, axis = pyplot.subplots(figsize=SIZE)
    axis.barh(list(parts), list(parts.values()))
    for index, value in enumerate(parts.values()):
        axis.text(value, index, f" {value:.1f} uW", va="center", fontsize=8)
    axis.set_xlabel("power at tt (uW)")
    axis.set_xlim(0, 1.3 * max(parts.values()))
    save(figure, "power_split.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", required=True, help="the model bench's run folder at tt")
    parser.add_argument("--offsets", required=True, help="comparator_offset's folder of mismatch samples")
    options = parser.parse_args()
    os.makedirs(FIGURES, exist_ok=True)
    dnl_inl(options.model)
    spectrum(options.model)
    decision_time(options.model)
    offsets(options.offsets)
    power_split(options.model)


if __name__ == "__main__":
    main()
