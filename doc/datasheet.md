# ginmorph_sar_adc datasheet

ginmorph_sar_adc is a 10-bit, 5 MS/s fully differential successive-approximation ADC for the
analog front end of a microcontroller, on IHP SG13G2 with sg13_lv devices at 1.2 V. The input is
sampled on the bottom plates of two binary cap_cmim arrays through bootstrapped switches. A single
comparator stage resets, amplifies with diode-connected loads and then turns into a cross-coupled
latch, so it reaches a low offset at a high decision speed without a preamplifier. An SR latch holds
each decision for the conversion logic, which is synthesised from SystemVerilog onto the kit's
standard cells.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V supply and ground |
| vref | input | 1.0 V reference, decoupled inside the IP |
| vinp, vinn | input | differential input, common mode vref / 2 |
| clk | input | 70 MHz clock, 50% duty |
| rst_n | input | asynchronous reset, active low |
| d9 .. d0 | output | code of the last conversion, d9 the MSB, offset binary |
| valid | output | high for one clock cycle after each complete conversion |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Reference vref | | 1.0 | | V |
| Junction temperature | -40 | 27 | 105 | C |
| Clock | | 70 | | MHz |
| Conversion rate | | 5 | | MS/s |
| Full scale, differential | | 2 vref peak to peak | | V |
| Input common mode | | vref / 2 | | V |
| Source resistance, each input | | 100 | | ohm |
| Reference source resistance, vref | | | 5 | ohm |

Every figure here was made with vref behind 5 ohm. Each bit trial draws its charge from the
12 pF that decouple vref inside the IP, and a larger source slows the recovery of vref within each
bit cycle.

The ideal transfer is code = floor((vinp - vinn) / LSB) + 512, clipped to 0 and 1023, with
LSB = 2 vref / 1024 (1.953 mV at vref = 1.0 V). Inputs beyond full scale give 0 or 1023.

## Operation

A conversion takes 14 clock cycles. The logic acts on falling edges. At falling edge 12 of a
conversion the code and valid are updated and sampling of the next input starts, with the top
plates held at vcm and the bottom plates tracking the input for four cycles (57 ns). At falling
edge 2 sampling ends and the MSB trial is applied. The comparator fires on the rising edges of
cycles 3 to 12, and each decision is stored at the falling edge that follows, half a cycle
(7.14 ns) later. The other half cycle lets the arrays settle on the next trial level.

Reset holds the sampling switches open, the top plates at vcm and every output low. The first
falling edge after reset starts a full tracking phase, and the first valid comes 14 cycles later, so
every code marked valid belongs to a complete conversion. After power-up a code is right only once
vcm, the level at which the top plates are sampled, has come up, and codes converted before then are
wrong but still marked valid. vcm comes from a divider of two rhigh resistors on vref, and while
rst_n is low it carries its own 10 pF and the top plates of both arrays. Worked out from the kit's
rhigh and cap_cmim models, that is 285 kOhm on 14.6 pF at tt, a time constant of 4.2 us, and
415 kOhm on 16.0 pF at ss_cold, 6.7 us, the slowest in the operating range, since rhigh runs highest
at its worst-case sheet resistance and -40 C. Hold rst_n low for at least 30 us after vdd and vref
reach their levels, or discard the codes of that time. vcm is then within about 6 mV of vref / 2,
inside the 10 mV that the project row first_vcm allows at the first evaluation after reset.

## Results

The corners are tt (1.2 V, 27 C), ss_cold (ss devices, 1.08 V, -40 C, passives wcs) and ff_hot (ff
devices, 1.32 V, 105 C, passives bcs), each with vref = 1.0 V. "Model" means the real-number model
of model/ with parameters from block runs at that corner and one mismatch draw of the unit
capacitors. "Extracted" means the comparator simulated from its drawn layout with the other blocks
as schematics. "Schematic" means every block from its schematic. "CI" is the clean-clone run of
.ci/run on commit a62750f, whose `signoff run signoff/sar_adc.toml` ran every bench at the three
corners. The decision time is taken with each comparator input floating on 2.2 pF and 108 fF, as a
top plate is during a conversion, and with the logic's eight inputs on decision.

| Figure | Limit | tt | ss_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|
| DNL, worst code | at most 0.5 LSB | 0.37 | 0.375 | 0.38 | model, mismatch draw 1, 200 hits a code | CI |
| INL, worst code | at most 1 LSB | 0.275 | 0.265 | 0.27 | model | CI |
| SNDR, 2.489 MHz at -0.5 dBFS | at least 56 dB (stretch 59) | 60.0 | 59.5 | 59.9 | model, 4096 points | CI |
| SFDR, same sine | | 73.7 dB | 68.8 dB | 77.6 dB | model | CI |
| ENOB, same sine | | 9.67 | 9.60 | 9.66 | model | CI |
| Model against transistors, eight DC codes | at most 1 LSB | 0 | 0 | 0 | model and comparator extracted | CI |
| Eight DC codes, worst error | at most 2 LSB (tt), 4 LSB | 0 | 0 | 0 | comparator extracted | CI |
| Power from vdd and vref, logic included | at most 200 uW at tt | 125.7 uW | 100.3 uW | 167.4 uW | comparator extracted | CI |
| Walden figure of merit, power over 2^ENOB fs | | 30.8 fJ | 25.9 fJ | 41.4 fJ | model ENOB, transistor power | CI |
| Comparator decision time, 1 mV | at most 3 ns | 2.68 ns | 3.07 ns (missed) | 2.59 ns | comparator extracted | CI |
| Comparator offset sigma, 30 samples | at most 2 mV | 1.48 mV | 1.47 mV | 1.39 mV | extracted (tt), schematic before the layout (ss_cold, ff_hot) | CI (tt), comparator/offset_corners |
| Comparator noise, input-referred | at most 0.85 mV (stretch 0.4) | 0.28 mV | 0.25 mV | 0.32 mV | comparator extracted | CI |
| Amplifier-phase gain | at least 3 | 4.60 | 3.75 | 3.98 | comparator extracted | CI |
| Sampler third harmonic, 2.49 MHz | | -76.6 dBc | -68.9 dBc | -84.4 dBc | schematic | CI |

The logic's rows are under Conversion logic below. Every other project row, with its run, is in the
README. The model's mismatch draw is the first of the fixed seeds, and its noise draws use seed 1,
so a record can be reproduced and named. `make model-long` adds a finer ramp, four draws and four
input frequencies. At tt it gave a worst DNL of 0.36 LSB, a worst INL of 0.29 LSB and a worst
SNDR of 59.5 dB over the four draws and the inputs at 0.12, 0.50, 1.25 and 2.49 MHz (draw 3 is the
worst, run lead/model_long_2 on the comparator before this change, 14 minutes on four threads).

## Curves

The plots are written by doc/plots.py (`make plots MODEL_RUN=FOLDER OFFSET_RUN=FOLDER`) from the
model bench's run at tt and the offset samples at tt, both of CI. The layout picture is written by layout/picture.py.

DNL and INL of mismatch draw 1 at tt, from a ramp of 200 hits a code. The largest steps sit at the
major transitions, where the drawn units of the MSB capacitors fall short of the rest.

![DNL and INL against code](figures/dnl_inl.png)

Output spectrum at tt for a 2.489 MHz sine at -0.5 dBFS, 4096 points, no window.

![Output spectrum](figures/spectrum.png)

Decision time of the extracted comparator against its input at tt, with the inputs driven as the
model's law is taken, the three simulated levels on each side and the fitted law that the model
uses. Above about 1 mV the comparator is faster than
the law, so the model is pessimistic there.

![Decision time against input](figures/decision_time.png)

Offset of the extracted comparator over 30 mismatch samples at tt, by a slow ramp.

![Offset histogram](figures/offset_histogram.png)

The comparator core as drawn, with its common-centroid input pair, mirrored halves and substrate ring.

![Comparator layout](comparator_layout.png)

## Power

Power over the eight conversions of adc_codes at tt, from the transistor run of the model bench
in CI. The logic is the largest part, because its 27 flip-flops and clock gate switch on
every falling edge.

![Power split at tt](figures/power_split.png)

| Supply | tt | ss_cold | ff_hot |
|---|---|---|---|
| vdd, analog blocks | 45.3 uW | 32.7 uW | 64.7 uW |
| vdd, logic | 59.6 uW | 46.6 uW | 81.5 uW |
| vref | 20.9 uW | 21.0 uW | 21.2 uW |
| Total | 125.7 uW | 100.3 uW | 167.4 uW |

## Using the model

The real-number model (model/sar_adc_model.sv) wraps the RTL of the conversion logic unchanged with
real-number modules of the sampler, both arrays, the comparator and the SR latch. Each module reads
its figures from a parameter file that the block runs write at a corner. `make model` runs those
block runs and the model's ramp and sine records at tt (`make model CORNER=ss_cold` for another
corner) in about six minutes, without the transistor run of the converter. `make model-long` runs a
finer ramp of 512 hits a code, four mismatch draws and four input frequencies.

| Module | What it takes from the block runs |
|---|---|
| sampler_model | offset, and an error made of the input's first and second derivatives at the sampling instant, fitted to a full-scale sine at 2.49 MHz, with kT/C noise |
| cdac_model | capacitor values from the netlist, unit area for the mismatch draw (sigma 1% / sqrt(area in um²) per unit), top-plate parasitic, settling time constant and delay of each bit, and the delay from the end of sampling to the MSB trial |
| comparator_model | threshold, input-referred noise drawn per decision from a fixed seed, and decision time t1mv + tau ln(1 mV / abs(v)) |
| sr_latch_model | the NAND latch's rule, so a decision that is late at the falling edge reads 1 |

## Conversion logic

OpenROAD-flow-scripts takes sar_logic through the ihp-sg13g2 platform on a 105.6 x 105.8 um die, and
the routed block is timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with
a 5% derate. The self-checking testbench converts 2500 inputs around the model, over the range and
beyond it, and checks every code and every valid pulse. The reset test in Icarus finds every output
known during and after reset.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Routing, antenna and design-rule violations | 0 | 0 | flow/3 |
| Worst setup slack, slow and fast corners | at least 0 | 0.163 ns (slow) | flow/3 |
| Worst hold slack, slow and fast corners | at least 0 | 0.110 ns (fast) | flow/3 |
| Mismatches in the logic testbench | 0 | 0 of 2500 conversions, 250 late decisions | logic/2 |
| Outputs unknown after reset | 0 | 0 of 279 checks | logic/2 |

The block holds 126 cells (2,320 um²) after synthesis and 2,890 um² after the flow, with its
clock tree, port buffers and hold buffers.

## Open items

These stand in signoff/pending and are not met or not shown yet.

| Item | State |
|---|---|
| Decision time at ss_cold | 3.07 ns against 3 ns on the extracted comparator, with the inputs floating on the arrays and the logic's load on decision |
| Decision time at the crossings of the ranges | 3.89 ns at tt, 4.30 ns at ss and 3.55 ns at ff, each at 1.08 V and 105 C, and 3.000 ns at ss, 1.08 V, -40 C with the opposite passives, against 3 ns, on the extracted comparator |
| Gate of the top-plate switches at ff, 1.32 V, -40 C | the kicked gate reaches 1.643 V against the 1.6 V rating, and the kit's safe-operating-area check prints 2974 lines there |
| Drawn blocks | only the comparator core is drawn, so the decision time is held open until bias, phase_gen and sr_latch are drawn too |
| Threshold step against slow-ramp offset | a 2 mV step of M1 moves the codes by 0.6 to 0.9 LSB against 1.11 LSB predicted, cause not found |

The locked corners (tt, ss_cold and ff_hot) meet every row of the specification except the comparator's decision time at ss_cold.
