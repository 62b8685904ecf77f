#!/usr/bin/env python3
"""Block parameters of the real-number model, simulated at the corner that signoff gives."""

import concurrent.futures
import math
import os
import re
import sys
from time import monotonic

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import comparator_devices, comparator_noise, comparator_poles, comparator_threshold_step  # noqa: E402
from measure import offset_sensitivity  # noqa: E402
from measure.waveforms import MeasureError, crossings, read_wrdata  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
WORKERS = 3

PERIOD = 14.2857e-9
START = 1e-9
TRACKING = 4 * PERIOD
EDGE = 100e-12
BITS = [9, 8, 7, 6, 5, 4, 3, 2, 1, 0]
ARRAY = [str(bit) for bit in BITS] + ["dummy"]

# decision times, the levels differential and measured from the comparator's threshold
SAMPLE_CYCLES = 4
SETTLE_CYCLES = 8
# Above about 1 mV the amplifier phase and the output sense set a floor and the law bends, and only
# small inputs come near the end of the half cycle, so the fit takes the small ones.
DECISION_LEVELS = [1e-3, 0.3e-3, 0.1e-3]
DECISION_COLUMNS = ["clk", "reset_b", "decision", "decision_b", "inp", "inn"]

# settling of one bit at a time, after a sample of a DC input
SETTLE_INPUT = -0.5
SETTLE_WINDOW = 5e-9
FIT_SPAN = (0.02, 0.6)

# sampler: a sine near Nyquist, one phase of it per sample
SINE_FREQUENCY = 2.49e6
SINE_LEVEL_DB = -0.5
SAMPLE_PHASES = 16
SAMPLER_RUNS = 2
WARM_UP = 1
HOLD = 12e-9
RATE = 5e6
READ_WINDOW = (9e-9, 10e-9)
DELAY_RANGE = (-20e-9, 5e-9)

KEYS = (
    ["comparator_threshold_v", "comparator_noise_v", "decision_t1mv_s", "decision_tau_s",
     "reset_delay_s", "release_delay_s", "unit_cap_f"]
    + [f"units_{name}" for name in ARRAY] + [f"cap_{name}" for name in ARRAY]
    + ["unit_area_um2", "top_parasitic_f"]
    + [f"settle_tau_s_{bit}" for bit in BITS] + [f"settle_delay_s_{bit}" for bit in BITS]
    + ["sequence_s", "sampler_level_v", "sampler_rate_v_per_s", "sampler_offset_v"]
    + [f"sampler_{term}_v" for term in ("r1", "r2", "r3", "c1", "c1r1", "c1r2")]
    + ["temp_k", "vref_v"]
)


# netlist of the array

CAPACITOR_MODEL = "cap_cmim"
OUTPUT_PORTS = {"y", "x", "q", "q_n"}
SUPPLY_PORTS = {"vdd", "vss"}


def subcircuits(netlist_text):
    """Each subcircuit's ports and instance lines, by lower-case name."""
    found, name = {}, None
    for line in comparator_devices.joined_lines(netlist_text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1].lower()
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            found[name] = {"ports": ports, "instances": []}
        elif keyword == ".ends":
            name = None
        elif name is not None and keyword[0] in "xmc":
            found[name]["instances"].append(fields)
    return found


def instance(fields):
    """Name, nets, cell and parameters of an instance line."""
    positional = [field for field in fields if "=" not in field]
    values = {key.lower(): value for key, value in (field.split("=", 1) for field in fields if "=" in field)}
    return positional[0].lower(), [net.lower() for net in positional[1:-1]], positional[-1].lower(), values


def array_capacitors(netlist_text, cell="cdac"):
    """Capacitors of each bit, found from the bit input through its gates and drivers to the top plate.

    Returns {bit: [(w_um, l_um, copies), ...]} for the bits 9 to 0 and the dummy."""
    cells = subcircuits(netlist_text)
    if cell not in cells:
        raise MeasureError(f"the netlist has no {cell} subcircuit")
    ports = cells[cell]["ports"]
    missing = [port for port in ["top", "vref", *(f"b{bit}" for bit in BITS), "bd"] if port not in ports]
    if missing:
        raise MeasureError(f"{cell} has no port {', '.join(missing)}")

    gates, devices, capacitors = [], [], []
    for fields in cells[cell]["instances"]:
        name, nets, model, values = instance(fields)
        if model == CAPACITOR_MODEL:
            if len(nets) != 2 or not {"w", "l"} <= values.keys():
                raise MeasureError(f"{name} is a {CAPACITOR_MODEL} without two nets, w and l")
            copies = values.get("m", "1")
            if not re.fullmatch(r"\d+", copies):
                raise MeasureError(f"{name} has m={copies}, not a whole number")
            width, length = (round(comparator_devices.number(values[key]) * 1e6, 6) for key in ("w", "l"))
            capacitors.append((name, nets, width, length, int(copies)))
        elif model in comparator_devices.MODELS and len(nets) == 4:
            devices.append(nets)
        elif model in cells and model.startswith("sg13g2_"):
            pins = cells[model]["ports"]
            if len(pins) != len(nets):
                raise MeasureError(f"{name} has {len(nets)} nets for the {len(pins)} ports of {model}")
            inputs = [net for pin, net in zip(pins, nets) if pin not in OUTPUT_PORTS | SUPPLY_PORTS]
            outputs = [net for pin, net in zip(pins, nets) if pin in OUTPUT_PORTS]
            gates.append((inputs, outputs))
        elif model.startswith("sg13g2_"):
            raise MeasureError(f"{name} instantiates {model}, which the netlist does not define")

    found, taken = {}, set()
    for bit, port in [(str(bit), f"b{bit}") for bit in BITS] + [("dummy", "bd")]:
        driven = {net for inputs, outputs in gates if port in inputs for net in outputs}
        plates = {channel for drain, gate, source, _ in devices if gate in driven
                  for channel in (drain, source) if channel not in ("vref", "vss", "vdd")}
        own = [capacitor for capacitor in capacitors
               if "top" in capacitor[1] and set(capacitor[1]) - {"top"} <= plates and set(capacitor[1]) != {"top"}]
        if not own:
            raise MeasureError(f"no capacitor between top and a plate driven from {port}")
        shared = [name for name, *_ in own if name in taken]
        if shared:
            raise MeasureError(f"{', '.join(shared)} is driven from {port} and from another bit")
        found[bit] = [(width, length, copies) for _, _, width, length, copies in own]
        taken.update(name for name, *_ in own)
    stray = [name for name, nets, *_ in capacitors if "top" in nets and name not in taken]
    if stray:
        raise MeasureError(f"capacitors on top that no bit drives: {', '.join(stray)}")
    return found


def geometries(array):
    return sorted({(width, length) for parts in array.values() for width, length, _ in parts})


def array_values(array, capacitance):
    """Units and farads of each capacitor, the unit being the dummy's geometry."""
    unit_geometry = array["dummy"][0][:2]
    unit = capacitance[unit_geometry]
    result = {}
    for name, parts in array.items():
        value = sum(copies * capacitance[(width, length)] for width, length, copies in parts)
        if all((width, length) == unit_geometry for width, length, _ in parts):
            units = sum(copies for *_, copies in parts)
        else:
            units = round(value / unit)
        result[name] = (units, value)
    return unit_geometry, unit, result


# fits

def fit_decision(levels, delays):
    """t1mv and tau of td = t1mv + tau ln(1 mV / |v|), and the largest residual."""
    levels, delays = numpy.abs(numpy.asarray(levels, float)), numpy.asarray(delays, float)
    if len(levels) < 3 or len(set(numpy.round(numpy.log10(levels), 3))) < 3:
        raise MeasureError("a decision-time fit needs three or more input levels")
    if not numpy.all(numpy.isfinite(delays)) or numpy.any(levels <= 0):
        raise MeasureError("a decision time or level is not a positive number")
    slope, intercept = numpy.polyfit(numpy.log(1e-3 / levels), delays, 1)
    residual = delays - (intercept + slope * numpy.log(1e-3 / levels))
    if slope <= 0:
        raise MeasureError(f"the decision time does not grow as the input falls (tau {slope:.3g} s)")
    return float(intercept), float(slope), float(numpy.max(numpy.abs(residual)))


def last_above(time, remaining, level):
    """Interpolated time after which the remaining fraction of the step stays below level."""
    above = numpy.nonzero(numpy.abs(remaining) >= level)[0]
    if not len(above) or above[-1] == len(remaining) - 1:
        raise MeasureError(f"the response does not settle within {level:g} of its step")
    index = above[-1]
    before, after = abs(remaining[index]), abs(remaining[index + 1])
    return time[index] + (before - level) / (before - after) * (time[index + 1] - time[index])


def fit_settling(time, signal, switch, initial, final, span=FIT_SPAN):
    """tau and delay of v = final - step exp(-(t - switch - delay) / tau), step = final - initial.

    The exponential is fitted to the last times at which the error passes span[1] and span[0] of the
    step, so a kick from the driver's gates that overshoots counts as settling time."""
    step = final - initial
    if step == 0:
        raise MeasureError("the top plate did not move")
    time = numpy.asarray(time, float)
    remaining = (final - numpy.asarray(signal, float)) / step
    after = time >= switch
    if numpy.count_nonzero(after) < 4:
        raise MeasureError("too few points after the switch")
    time, remaining = time[after], remaining[after]
    early, late = last_above(time, remaining, span[1]), last_above(time, remaining, span[0])
    tau = (late - early) / math.log(span[1] / span[0])
    if not tau > 0:
        raise MeasureError("the response does not decay")
    return float(tau), float(early + tau * math.log(span[1]) - switch)


def polynomial(inputs, sampled):
    """Cubic least-squares coefficients, highest first, and the residuals."""
    inputs, sampled = numpy.asarray(inputs, float), numpy.asarray(sampled, float)
    if len(inputs) < 6 or len(numpy.unique(numpy.round(inputs, 6))) < 6:
        raise MeasureError("a sampler fit needs at least six distinct inputs")
    coefficients = numpy.polyfit(inputs, sampled, 3)
    return coefficients, sampled - numpy.polyval(coefficients, inputs)


def fit_polynomial(inputs, sampled):
    """offset, gain, a2, a3 of vs = offset + gain (v + a2 v^2 + a3 v^3), and the largest residual."""
    (cubic, square, gain, offset), residual = polynomial(inputs, sampled)
    return float(offset), float(gain), float(square / gain), float(cubic / gain), float(numpy.max(numpy.abs(residual)))


def fit_sampler(times, sampled, source, delays=DELAY_RANGE):
    """fit_polynomial against source(t + delay), the delay chosen for the least squared residual.

    The tracking bandwidth makes the held value lag the input by about its time constant, which
    would otherwise read as a spread of the sampled values."""
    times = numpy.asarray(times, float)

    def cost(delay):
        return float(numpy.sum(polynomial(source(times + delay), sampled)[1] ** 2))

    grid = numpy.linspace(*delays, 101)
    best = int(numpy.argmin([cost(delay) for delay in grid]))
    if best in (0, len(grid) - 1):
        raise MeasureError(f"the sampler's delay lies at the end of the {delays[0] * 1e9:g} to {delays[1] * 1e9:g} ns searched")
    low, high = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        inner_low, inner_high = high - ratio * (high - low), low + ratio * (high - low)
        if cost(inner_low) < cost(inner_high):
            high = inner_high
        else:
            low = inner_low
    delay = (low + high) / 2
    return (*fit_polynomial(source(times + delay), sampled), float(delay))


# terms of the sampler's error: powers of the input's rate y and of its curvature z
SAMPLER_TERMS = {"r1": (1, 0), "r2": (2, 0), "r3": (3, 0), "c1": (0, 1), "c1r1": (1, 1), "c1r2": (2, 1)}


def fit_sampler_rate(instants, sampled, sources, level, rate_scale):
    """offset and the coefficients c of vs - v = offset + sum c y^i z^j, with y = r / rate_scale and
    z = a level / rate_scale^2 (r and a the input's first and second derivatives at the sample), and
    the residuals.

    The switches carry the tracking current C dv/dt, so every term holds a derivative and the error
    vanishes for a DC input. On a sine, z = -v / level, so the curvature terms carry the error in
    phase with the input, the tracking bandwidth's loss of amplitude and a third harmonic."""
    step = 1e-9
    rates, curvatures, errors = [], [], []
    for times, held, source in zip(instants, sampled, sources):
        times = numpy.asarray(times, float)
        before, now, after = source(times - step), source(times), source(times + step)
        rates.append((after - before) / (2 * step))
        curvatures.append((after - 2 * now + before) / step**2)
        errors.append(numpy.asarray(held, float) - now)
    y = numpy.concatenate(rates) / rate_scale
    z = numpy.concatenate(curvatures) * level / rate_scale**2
    error = numpy.concatenate(errors)
    if len(y) < 2 * len(SAMPLER_TERMS) or len(numpy.unique(numpy.round(y, 6))) < 2 * len(SAMPLER_TERMS):
        raise MeasureError(f"a sampler fit needs at least {2 * len(SAMPLER_TERMS)} distinct rates")
    columns = numpy.array([numpy.ones_like(y)] + [y**i * z**j for i, j in SAMPLER_TERMS.values()]).T
    coefficients = numpy.linalg.lstsq(columns, error, rcond=None)[0]
    terms = {name: float(value) for name, value in zip(SAMPLER_TERMS, coefficients[1:])}
    return float(coefficients[0]), terms, error - columns @ coefficients


def harmonics(angles, sampled, count=3):
    """Amplitude of each harmonic of the held values against the sine's phase at the sample, least squares."""
    angles = numpy.asarray(angles, float)
    if len(angles) < 2 * count + 2:
        raise MeasureError(f"{len(angles)} samples are too few for {count} harmonics")
    columns = [numpy.ones_like(angles)]
    for order in range(1, count + 1):
        columns += [numpy.cos(order * angles), numpy.sin(order * angles)]
    coefficients = numpy.linalg.lstsq(numpy.array(columns).T, numpy.asarray(sampled, float), rcond=None)[0]
    return [float(numpy.hypot(coefficients[2 * order - 1], coefficients[2 * order])) for order in range(1, count + 1)]


def hd3_dbc(a3, amplitude):
    """Third harmonic against the fundamental of a sine of this amplitude, a3 small."""
    if a3 == 0:
        return -math.inf
    return 20 * math.log10(abs(a3) * amplitude**2 / 4)


# decks

def read_text(path):
    with open(path) as handle:
        return handle.read()


def with_cells(template, header, netlist):
    """A bench deck with the run's header and cells after its title line."""
    lines = template.splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def control(lines):
    return "\n".join([".control", "set num_threads=1", *lines, ".endc", "", ".end", ""])


def replace_source(text, name, line):
    """The deck with the source called name, continuation lines included, replaced by line."""
    text, count = re.subn(rf"(?m)^{name} .*(\n\+.*)*$", lambda _: line, text)
    if count != 1:
        raise MeasureError(f"comparator_decision.sp has no single {name} line")
    return text


# The law is taken around the threshold of the offset bench, whose inputs are driven, so the
# decision runs drive theirs the same way. On floating plates the threshold moves by a few tens of
# microvolts, which is as large as the smallest level.
DRIVEN_INPUTS = """\
Vstep_p inp_source vcm PWL({points_p})
Vstep_n inn_source vcm PWL({points_n})
Rinp inp_source inp 100
Rinn inn_source inn 100
XCinp inp 0 cap_cmim w=38.3u l=38.3u m=1
XCinn inn 0 cap_cmim w=38.3u l=38.3u m=1
"""


def decision_deck(template, header, netlist, threshold, kit_cells):
    """benches/comparator_decision.sp with one sample and then inputs at threshold +-level, the sign
    changing every cycle, driven through 100 ohm in place of the floating top plates."""
    magnitudes = [1e-3] * SETTLE_CYCLES + [level for level in DECISION_LEVELS for _ in range(2)]
    values = [threshold + magnitude * (-1) ** cycle for cycle, magnitude in enumerate(magnitudes)]

    end = START + (SAMPLE_CYCLES - 0.5) * PERIOD
    sample = f"Vsample sample 0 PWL(0 {{vdd}} {end:.6g} {{vdd}} {end + EDGE:.6g} 0)"
    points = {1: [f"0 {values[0] / 2:.6g}"], -1: [f"0 {-values[0] / 2:.6g}"]}
    for cycle, (previous, value) in enumerate(zip(values, values[1:]), SAMPLE_CYCLES + 1):
        change = START + (cycle - 0.5) * PERIOD + 1e-9
        for sign in (1, -1):
            points[sign] += [f"{change:.6g} {sign * previous / 2:.6g}", f"{change + EDGE:.6g} {sign * value / 2:.6g}"]
    inputs = DRIVEN_INPUTS.format(points_p=" ".join(points[1]), points_n=" ".join(points[-1]))

    text = with_cells(template, header, netlist).replace(f".include {netlist}\n", f".include {netlist}\n.include {kit_cells}\n", 1)
    text = replace_source(text, "Vsample", sample)
    plates = re.search(r"(?ms)^Strack_p .*?^Ebottom_n .*?\n", text)
    if not plates:
        raise MeasureError("comparator_decision.sp has no top-plate block from Strack_p to Ebottom_n")
    text = text[:plates.start()] + inputs + text[plates.end():]
    stop = START + (SAMPLE_CYCLES + len(values)) * PERIOD
    vectors = " ".join(f"v({name})" for name in DECISION_COLUMNS)
    body = control([f"save {vectors}", f"tran 20p {stop:.6g}", f"wrdata decision_levels.txt {vectors}"])
    text, count = re.subn(r"(?ms)^\.control$.*", lambda _: body, text)
    if count != 1:
        raise MeasureError("comparator_decision.sp has no control block")
    return text


def capacitance_deck(header, shapes):
    lines = ["unit capacitance: each cap_cmim geometry of the array, from its admittance at 1 MHz",
             f".include {header}"]
    for index, (width, length) in enumerate(shapes):
        lines += [f"V{index} plate{index} 0 DC 0 AC 1", f"XC{index} plate{index} 0 cap_cmim w={width:.6g}u l={length:.6g}u m=1"]
    currents = " ".join(f"i(V{index})" for index in range(len(shapes)))
    lines.append(control(["ac lin 1 1meg 1meg", f"wrdata capacitance.txt {currents}"]))
    return "\n".join(lines)


def read_capacitance(path, shapes):
    table = numpy.loadtxt(path, ndmin=2)
    if table.shape != (1, 3 * len(shapes)):
        raise MeasureError(f"{path} holds {table.shape[1]} columns, not {3 * len(shapes)}")
    values = {}
    for index, shape in enumerate(shapes):
        value = abs(table[0, 3 * index + 2]) / (2 * math.pi * 1e6)
        if not 0 < value < 1e-9:
            raise MeasureError(f"the capacitance of a {shape[0]} x {shape[1]} um cap_cmim reads {value:.3g} F")
        values[shape] = value
    return values


FRONT_END = """\
* supplies
Vdd vdd_source 0 {{vdd}}
Rdd vdd_source vdd 1
Vref vref_source 0 {{vref}}
Rref vref_source vref 5

* clock held low, so the comparator stays in reset
Vclk clk_source 0 0
Rclk clk_source clk 50
Vsample sample_source 0 PWL({sample})
Rsample sample_source sample 50
Vreset reset_source 0 PWL(0 0 {release:.6g} 0 {release_end:.6g} {{vdd}})
Rreset reset_source rst_n 100

* blocks as in the converter
Xbias vdd 0 vref vcm vtail bias
Xphase vdd 0 clk sample vtail reset_b amplify amplify_b tail_gate phase_gen
Xcomparator vdd 0 top_n top_p outp outn reset_b amplify amplify_b tail_gate comparator
Xlatch vdd 0 outn outp decision decision_b sr_latch
Xboot_p vdd 0 vinp sample gate_p well_p bootstrap
Xboot_n vdd 0 vinn sample gate_n well_n bootstrap
Xdac_p vdd 0 vref vinp gate_p well_p vcm sample rst_n top_p top_n {bits_p} 0 cdac
Xdac_n vdd 0 vref vinn gate_n well_n vcm sample rst_n top_n top_p {bits_n} vdd cdac

* inputs
{inputs}
Rinp inp_source vinp 100
Rinn inn_source vinn 100

* trial bits, the N array taking the inverse
{trials}
"""


def pwl_steps(levels, changes):
    """A PWL text holding levels[0] until changes[0], then each next level, with EDGE ramps."""
    points = [f"0 {levels[0]:.12g}"]
    for moment, before, after in zip(changes, levels, levels[1:]):
        points += [f"{moment:.12g} {before:.12g}", f"{moment + EDGE:.12g} {after:.12g}"]
    return " ".join(points)


def bit_sources(codes, changes, vdd):
    """Sources of the trial bits of both arrays, code[k] applied at changes[k - 1]."""
    lines = []
    for bit in BITS:
        levels = [vdd * ((code >> bit) & 1) for code in codes]
        lines.append(f"Vp{bit} p{bit}_source 0 PWL({pwl_steps(levels, changes)})")
        lines.append(f"Rp{bit} p{bit}_source p{bit} 100")
        lines.append(f"Vn{bit} n{bit}_source 0 PWL({pwl_steps([vdd - level for level in levels], changes)})")
        lines.append(f"Rn{bit} n{bit}_source n{bit} 100")
    return "\n".join(lines)


def front_end_deck(title, header, netlist, sample, release, inputs, trials, saved, stop):
    body = FRONT_END.format(
        sample=sample, release=release, release_end=release + EDGE, inputs=inputs, trials=trials,
        bits_p=" ".join(f"p{bit}" for bit in BITS), bits_n=" ".join(f"n{bit}" for bit in BITS))
    vectors = " ".join(f"v({name})" for name in saved)
    return "\n".join([title, f".include {header}", f".include {netlist}", "", body,
                      control([f"save {vectors}", f"tran 50p {stop:.6g}", f"wrdata front_end.txt {vectors}"])])


def settle_plan():
    """Times of the settling run: tracking, end of sampling, then each bit set and cleared alone."""
    rise = 3e-9
    fall = rise + TRACKING
    first = fall + 2 * SETTLE_WINDOW
    sets = [first + 2 * index * SETTLE_WINDOW for index in range(len(BITS))]
    changes, codes = [], [0]
    for bit, moment in zip(BITS, sets):
        changes += [moment, moment + SETTLE_WINDOW]
        codes += [1 << bit, 0]
    return rise, fall, sets, changes, codes, sets[-1] + 2 * SETTLE_WINDOW


SETTLE_SAVED = ["sample", "vref", "top_p", "top_n", "xdac_p.down_enable_b", "xdac_n.down_enable_b"] + [
    f"p{bit}" for bit in BITS]


def settle_deck(header, netlist, vdd, vref):
    rise, fall, _, changes, codes, stop = settle_plan()
    sample = pwl_steps([0, vdd, 0], [rise, fall])
    inputs = (f"Vinp inp_source 0 {vref / 2 + SETTLE_INPUT / 2:.6g}\n"
              f"Vinn inn_source 0 {vref / 2 - SETTLE_INPUT / 2:.6g}")
    return front_end_deck("model_parameters: one bit at a time after a DC sample", header, netlist, sample,
                          rise + 1e-9, inputs, bit_sources(codes, changes, vdd), SETTLE_SAVED, stop)


def sine_amplitude(vref):
    """Differential peak of the test sine, full scale being 2 vref peak to peak."""
    return vref * 10 ** (SINE_LEVEL_DB / 20)


def nearest_code(value, vref):
    return int(min(max(math.floor(value / (2 * vref / 1024)) + 512, 0), 1023))


def sampler_schedule(run, vref):
    """Sample instants, sine phases and trial codes of one sampler run, the warm-up samples first.

    The runs share the phases 2 pi (k + 1/4) / SAMPLE_PHASES between them, so no two read samples see
    the same input. Before each sample the drivers hold the code of the input one conversion earlier,
    as the last trial of the converter would. Each sample tracks for four clock cycles, the drivers
    then take the code nearest the input, and the top plates are read in READ_WINDOW after the end of
    sampling. Between samples, while the switches are open, the sine jumps to its next phase.

    The first sample after the operating point finds the bootstrap capacitors charged straight from
    vdd rather than topped up between samples, and at ss_cold it was held about 1.4 mV off, so the
    run begins with WARM_UP samples that are not read, each one conversion ahead of the next."""
    indices = list(range(run, SAMPLE_PHASES, SAMPLER_RUNS))
    phases = [2 * math.pi * (index + 0.25) / SAMPLE_PHASES for index in indices]
    conversion = 2 * math.pi * SINE_FREQUENCY / RATE
    phases = [phases[0] - conversion * (WARM_UP - count) for count in range(WARM_UP)] + phases
    amplitude = sine_amplitude(vref)
    rises, falls, codes, histories = [], [], [], []
    moment = 3e-9
    for phase in phases:
        rises.append(moment)
        falls.append(moment + TRACKING)
        codes.append(nearest_code(amplitude * math.sin(phase), vref))
        histories.append(nearest_code(amplitude * math.sin(phase - conversion), vref))
        moment += TRACKING + HOLD + 1e-9
    return rises, falls, phases, codes, histories, falls[-1] + HOLD


def sampler_plan(run, vref):
    """The samples of sampler_schedule that are read."""
    rises, falls, phases, codes, histories, stop = sampler_schedule(run, vref)
    return rises[WARM_UP:], falls[WARM_UP:], phases[WARM_UP:], codes[WARM_UP:], histories[WARM_UP:], stop


def sine_shift(falls, phases):
    """Phase added to 2 pi f t for each sample, so that sample k sees phase k at its nominal fall."""
    return [phase - 2 * math.pi * SINE_FREQUENCY * fall for fall, phase in zip(falls, phases)]


def sampler_source(falls, phases, vref):
    """The differential input as a function of time, matching the deck's sources."""
    shifts = sine_shift(falls, phases)
    changes = [fall + HOLD + 0.5e-9 for fall in falls[:-1]]
    amplitude = sine_amplitude(vref)

    def source(time):
        time = numpy.asarray(time, float)
        shift = numpy.interp(time, [value for moment in changes for value in (moment, moment + EDGE)],
                             [value for before, after in zip(shifts, shifts[1:]) for value in (before, after)],
                             left=shifts[0], right=shifts[-1]) if changes else numpy.full_like(time, shifts[0])
        return amplitude * numpy.sin(2 * math.pi * SINE_FREQUENCY * time + shift)
    return source


SAMPLER_SAVED = ["sample", "vref", "top_p", "top_n"]


def sampler_deck(run, header, netlist, vdd, vref):
    rises, falls, phases, codes, histories, stop = sampler_schedule(run, vref)
    sample = pwl_steps([0] + [level for _ in rises for level in (vdd, 0)],
                       [moment for pair in zip(rises, falls) for moment in pair])
    shifts = sine_shift(falls, phases)
    changes = [fall + HOLD + 0.5e-9 for fall in falls[:-1]]
    amplitude = sine_amplitude(vref)
    inputs = (f"Vshift shift 0 PWL({pwl_steps(shifts, changes)})\n"
              f"Binp inp_source 0 V = {{vref/2}} + {amplitude / 2:.9g}*sin({2 * math.pi * SINE_FREQUENCY:.9g}*time + v(shift))\n"
              f"Binn inn_source 0 V = {{vref/2}} - {amplitude / 2:.9g}*sin({2 * math.pi * SINE_FREQUENCY:.9g}*time + v(shift))")
    levels = [code for pair in zip(histories, codes) for code in pair]
    changes = [moment for rise, fall in zip(rises, falls) for moment in (rise + 5e-9, fall + READ_WINDOW[1] + 0.2e-9)]
    trials = bit_sources(levels, changes[:-1], vdd)
    title = f"model_parameters: sampler, phases {run + 1} of every {SAMPLER_RUNS}, a sine at {SINE_FREQUENCY / 1e6:g} MHz"
    return front_end_deck(title, header, netlist, sample, rises[0] + 1e-9, inputs, trials, SAMPLER_SAVED, stop)


# measurements

def mean_between(time, signal, start, end):
    window = (time >= start) & (time <= end)
    if numpy.count_nonzero(window) < 2:
        return float(numpy.interp((start + end) / 2, time, signal))
    return float(numpy.trapezoid(signal[window], time[window]) / (time[window][-1] - time[window][0]))


def first_after(found, moment, what):
    later = found[found > moment]
    if not len(later):
        raise MeasureError(f"{what} after {moment * 1e9:.2f} ns not found")
    return float(later[0])


def decision_times(time, waves, vdd, threshold):
    """(level, delay) of each judged evaluation and the mean clock-to-reset_b delays."""
    cycles = SETTLE_CYCLES + 2 * len(DECISION_LEVELS)
    rises = crossings(time, waves["reset_b"], vdd / 2, True)
    falls = crossings(time, waves["reset_b"], vdd / 2, False)
    clock_rises = crossings(time, waves["clk"], vdd / 2, True)
    clock_falls = crossings(time, waves["clk"], vdd / 2, False)
    if len(rises) < cycles:
        raise MeasureError(f"{len(rises)} evaluations, {cycles} expected")
    points, resets, releases = [], [], []
    for start in rises[SETTLE_CYCLES:cycles]:
        end = first_after(falls, start, "reset_b falling")
        level = float(numpy.interp(start, time, waves["inp"]) - numpy.interp(start, time, waves["inn"])) - threshold
        falling, holding = ("decision_b", "decision") if level > 0 else ("decision", "decision_b")
        found = crossings(time, waves[falling], 0.1 * vdd, False)
        found = found[(found > start) & (found < end)]
        if not len(found):
            raise MeasureError(f"{falling} does not fall in the evaluation at {start * 1e9:.2f} ns ({level * 1e3:.3f} mV)")
        if numpy.interp(end, time, waves[holding]) < 0.9 * vdd:
            raise MeasureError(f"the latch does not hold the decision at {end * 1e9:.2f} ns")
        points.append((level, found[0] - start))
        clock = clock_rises[clock_rises < start]
        if not len(clock):
            raise MeasureError(f"no clock edge before the evaluation at {start * 1e9:.2f} ns")
        resets.append(start - clock[-1])
        clock = clock_falls[clock_falls < end]
        releases.append(end - clock[-1])
    return points, float(numpy.mean(resets)), float(numpy.mean(releases))


def settling(time, waves, vdd, sets):
    """tau, delay and step of the differential top plate for each bit set alone."""
    difference = waves["top_p"] - waves["top_n"]
    results = {}
    for bit, moment in zip(BITS, sets):
        switch = first_after(crossings(time, waves[f"p{bit}"], vdd / 2, True), moment - EDGE, f"p{bit} rising")
        initial = mean_between(time, difference, moment - 1e-9, moment)
        final = mean_between(time, difference, moment + SETTLE_WINDOW - 0.6e-9, moment + SETTLE_WINDOW - 0.1e-9)
        window = (time > moment - 1e-9) & (time < moment + SETTLE_WINDOW - 0.1e-9)
        tau, delay = fit_settling(time[window], difference[window], switch, initial, final)
        vref = mean_between(time, waves["vref"], moment + SETTLE_WINDOW - 0.6e-9, moment + SETTLE_WINDOW - 0.1e-9)
        results[bit] = (tau, delay, final - initial, vref)
    return results


def sequence(time, waves, vdd, fall):
    """From sample falling to the later of the two arrays' down-driver enables."""
    sample_fall = first_after(crossings(time, waves["sample"], vdd / 2, False), fall - EDGE, "sample falling")
    enables = [first_after(crossings(time, waves[f"xdac_{side}.down_enable_b"], vdd / 2, False), sample_fall,
                           f"down_enable_b of the {side} array") for side in "pn"]
    return max(enables) - sample_fall


def sampled_values(time, waves, vdd, falls, codes, capacitors, attenuation):
    """Sample instants and the differential values held, read through the top plates."""
    total = sum(capacitors.values())
    instants, values = [], []
    for fall, code in zip(falls, codes):
        instant = first_after(crossings(time, waves["sample"], vdd / 2, False), fall - EDGE, "sample falling")
        vref = mean_between(time, waves["vref"], instant + READ_WINDOW[0], instant + READ_WINDOW[1])
        top = mean_between(time, waves["top_p"] - waves["top_n"], instant + READ_WINDOW[0], instant + READ_WINDOW[1])
        level = vref * (sum(capacitors[str(bit)] * (2 * ((code >> bit) & 1) - 1) for bit in BITS)
                        - capacitors["dummy"]) / total
        instants.append(instant)
        values.append(level - top / attenuation)
    return numpy.array(instants), numpy.array(values)


# runs

def simulate(folder, name, text, fresh):
    """Runs the deck in its own folder, or with fresh false leaves the results of an earlier run."""
    if fresh:
        comparator_devices.simulate(os.path.join(folder, name), text())


def comparator_runs(folder, header, netlist, vdd, fresh):
    """Threshold from the offset ramps, then decision times around it.

    The threshold is the comparator's own v(inp) - v(inn) above which q falls, that is above which
    it takes inp as the higher input. In the converter inp is top_n, so decision = 1 needs
    v(top_n) - v(top_p) above the threshold."""
    if fresh:
        template = read_text(os.path.join(ROOT, "benches", "comparator_offset.sp"))
        text = offset_sensitivity.deck(template, header, netlist, [])
        threshold, _ = offset_sensitivity.run(folder, "offset", text, [], vdd)
    else:
        threshold = offset_sensitivity.trip(os.path.join(folder, "offset", "close"), vdd)

    template = read_text(os.path.join(ROOT, "benches", "comparator_decision.sp"))
    path = os.path.join(folder, "decision")
    deck = lambda: decision_deck(template, header, netlist, threshold,  # noqa: E731
                                 comparator_threshold_step.write_kit_cells(path, [template, read_text(netlist)]))
    simulate(folder, "decision", deck, fresh)
    time, waves = read_wrdata(os.path.join(folder, "decision", "decision_levels.txt"), DECISION_COLUMNS)
    points, reset, release = decision_times(time, waves, vdd, threshold)
    return threshold, points, reset, release


def noise_run(folder, header, netlist, vdd, fresh):
    template = read_text(os.path.join(ROOT, "benches", "comparator_noise.sp"))
    simulate(folder, "noise", lambda: with_cells(template, header, netlist), fresh)
    path = os.path.join(folder, "noise")
    time, waves = read_wrdata(os.path.join(path, "comparator_noise_tran.txt"), comparator_noise.COLUMNS)
    length = comparator_noise.phase_length(time, waves, vdd)
    tau = comparator_noise.time_constant(*comparator_poles.read_response(os.path.join(path, "comparator_noise_ac.txt")))
    static = comparator_noise.static_noise(os.path.join(path, "comparator_noise_static.txt"))
    return static * 1e-3 * math.sqrt(comparator_noise.phase_factor(length, tau))


def capacitance_run(folder, header, shapes, fresh):
    simulate(folder, "capacitance", lambda: capacitance_deck(header, shapes), fresh)
    return read_capacitance(os.path.join(folder, "capacitance", "capacitance.txt"), shapes)


def settle_run(folder, header, netlist, vdd, vref, fresh):
    simulate(folder, "settle", lambda: settle_deck(header, netlist, vdd, vref), fresh)
    time, waves = read_wrdata(os.path.join(folder, "settle", "front_end.txt"), SETTLE_SAVED)
    rise, fall, sets, *_ = settle_plan()
    return settling(time, waves, vdd, sets), sequence(time, waves, vdd, fall)


def sampler_run(folder, run, header, netlist, vdd, vref, fresh):
    simulate(folder, f"sampler_{run}", lambda: sampler_deck(run, header, netlist, vdd, vref), fresh)
    return read_wrdata(os.path.join(folder, f"sampler_{run}", "front_end.txt"), SAMPLER_SAVED)


def measure(folder, fresh=True):
    """Every parameter, and the figures printed beside them."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    array = array_capacitors(read_text(netlist))
    shapes = geometries(array)

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = {
            **{f"sampler_{run}": pool.submit(sampler_run, folder, run, header, netlist, vdd, vref, fresh)
               for run in range(SAMPLER_RUNS)},
            "comparator": pool.submit(comparator_runs, folder, header, netlist, vdd, fresh),
            "settle": pool.submit(settle_run, folder, header, netlist, vdd, vref, fresh),
            "noise": pool.submit(noise_run, folder, header, netlist, vdd, fresh),
            "capacitance": pool.submit(capacitance_run, folder, header, shapes, fresh),
        }
        try:
            done = {name: job.result() for name, job in jobs.items()}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    parameters, figures = {}, {}
    threshold, points, reset, release = done["comparator"]
    t1mv, tau, error = fit_decision(*zip(*points))
    numpy.savetxt(os.path.join(folder, "decision_points.txt"), numpy.array(points), header="input_v decision_time_s")
    parameters.update(comparator_threshold_v=threshold, comparator_noise_v=done["noise"], decision_t1mv_s=t1mv,
                      decision_tau_s=tau, reset_delay_s=reset, release_delay_s=release)
    figures["decision_fit_error_ns"] = error * 1e9

    unit_geometry, unit, values = array_values(array, done["capacitance"])
    parameters["unit_cap_f"] = unit
    for name in ARRAY:
        parameters[f"units_{name}"] = values[name][0]
    for name in ARRAY:
        parameters[f"cap_{name}"] = values[name][1]
    parameters["unit_area_um2"] = unit_geometry[0] * unit_geometry[1]

    bits, sequence_time = done["settle"]
    capacitors = {name: values[name][1] for name in ARRAY}
    total = sum(capacitors.values())
    _, _, step, vref_level = bits[9]
    parasitic = 2 * vref_level * capacitors["9"] / step - total
    if not 0 < parasitic < total:
        raise MeasureError(f"the MSB step of {step * 1e3:.2f} mV gives a top-plate parasitic of {parasitic * 1e15:.1f} fF")
    attenuation = total / (total + parasitic)
    parameters["top_parasitic_f"] = parasitic
    figures["attenuation"] = attenuation
    for bit in BITS:
        parameters[f"settle_tau_s_{bit}"] = bits[bit][0]
    for bit in BITS:
        parameters[f"settle_delay_s_{bit}"] = bits[bit][1]
    parameters["sequence_s"] = sequence_time

    instants, sampled, sources, angles = [], [], [], []
    for run in range(SAMPLER_RUNS):
        time, waves = done[f"sampler_{run}"]
        _, falls, phases, codes, *_ = sampler_plan(run, vref)
        found, held = sampled_values(time, waves, vdd, falls, codes, capacitors, attenuation)
        instants.append(found)
        sampled.append(held)
        sources.append(sampler_source(falls, phases, vref))
        angles += [phase + 2 * math.pi * SINE_FREQUENCY * (instant - fall) for phase, instant, fall in zip(phases, found, falls)]
    level = sine_amplitude(vref)
    rate_scale = 2 * math.pi * SINE_FREQUENCY * level
    offset, terms, unmodelled = fit_sampler_rate(instants, sampled, sources, level, rate_scale)
    parameters.update(sampler_level_v=level, sampler_rate_v_per_s=rate_scale, sampler_offset_v=offset)
    parameters.update({f"sampler_{name}_v": value for name, value in terms.items()})
    figures["sampler_lag_ns"] = -terms["r1"] / rate_scale * 1e9
    figures["sampler_unmodelled_mv"] = float(numpy.max(numpy.abs(unmodelled))) * 1e3

    # the static cubic, for comparison only
    _, _, _, a3, residual, delay = fit_sampler_runs(instants, sampled, sources)
    figures["sampler_hd3_dbc"] = hd3_dbc(a3, sine_amplitude(vref))
    figures["sampler_delay_ns"] = delay * 1e9
    figures["sampler_fit_error_mv"] = residual * 1e3
    fundamental, *higher = harmonics(angles, numpy.concatenate(sampled))
    for order, amplitude in enumerate(higher, 2):
        figures[f"sampler_harmonic{order}_dbc"] = 20 * math.log10(amplitude / fundamental)
    _, *left_out = harmonics(angles, unmodelled)
    figures["sampler_unmodelled_hd3_dbc"] = 20 * math.log10(max(left_out[1], 1e-12) / fundamental)

    parameters["temp_k"] = temperature + 273.15
    parameters["vref_v"] = vref
    return parameters, figures


def fit_sampler_runs(instants, sampled, sources):
    """fit_sampler over several runs, each with its own source."""
    lengths = [len(values) for values in instants]
    edges = numpy.cumsum([0] + lengths)

    def source(times):
        return numpy.concatenate([function(times[edges[index]:edges[index + 1]])
                                  for index, function in enumerate(sources)])
    return fit_sampler(numpy.concatenate(instants), numpy.concatenate(sampled), source)


def measure_all(folder):
    """The model's parameters at the corner in the environment, simulated in folder, in SI units."""
    return measure(folder)[0]


def write_parameters(path, parameters):
    missing = [key for key in KEYS if key not in parameters]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    with open(path, "w") as handle:
        for key in KEYS:
            value = parameters[key]
            if not math.isfinite(value):
                raise MeasureError(f"{key} is {value}")
            handle.write(f"{key} {value:d}\n" if isinstance(value, int) else f"{key} {value:.6e}\n")


def read_parameters(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number} is not a name and a value")
            try:
                values[fields[0]] = float(fields[1])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from error
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise MeasureError(f"{path} has no {', '.join(missing)}")
    return values


def printed(key, value):
    """Name and value of a parameter as a figure, in ns, fF and mV."""
    if key.startswith("cap_"):
        return f"{key}_ff", value * 1e15
    if key.startswith("settle_"):
        return key.replace("_s_", "_ns_"), value * 1e9
    for suffix, unit, scale in (("_s", "_ns", 1e9), ("_f", "_ff", 1e15), ("_v", "_mv", 1e3)):
        if key.endswith(suffix) and key != "vref_v" and "_per_" not in key:
            return key[: -len(suffix)] + unit, value * scale
    return key, value


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    began = monotonic()
    parameters, figures = measure(folder, fresh="--read" not in sys.argv)
    figures["wall_seconds"] = monotonic() - began
    write_parameters(os.path.join(folder, "model_parameters.txt"), parameters)
    for key in KEYS:
        name, value = printed(key, parameters[key])
        print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, comparator_devices.DeviceError, offset_sensitivity.MeasureError, OSError, KeyError,
            ValueError, numpy.linalg.LinAlgError) as error:
        sys.exit(f"model_parameters: {error}")
