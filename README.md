# ginmorph_sar_adc

A 10-bit, 5 MS/s fully differential SAR ADC for the analog front end of a microcontroller, on
IHP SG13G2 with sg13_lv devices at 1.2 V. Its comparator is a morphing dynamic comparator: one
stage that resets, amplifies with diode-connected loads, and then turns into a cross-coupled latch,
so its poles move from the left half-plane into the right. It reaches a low offset at a high
decision speed without a preamplifier. The rest is plain: bootstrapped bottom-plate sampling into
two binary cap_cmim arrays, a delay-chain phase generator, an SR latch and SystemVerilog
conversion logic.

| Parameter | Value |
|---|---|
| Resolution | 10 bit |
| Conversion rate | 5 MS/s, 14 cycles of a 70 MHz clock |
| Input | fully differential, 2.0 Vpp full scale with vref = 1.0 V, common mode vref / 2 |
| LSB | 1.953 mV |
| Supply | 1.08 to 1.32 V (sg13_lv devices) |
| Temperature | -40 to 105 C |
| DAC | binary cap_cmim array of about 2.2 pF a side, unit 1.15 x 1.15 um |
| Offset | untrimmed, the IP has no trim |

## Block diagram

```
 vinp ─ bootstrap ─ gate, well ┐
 vinp ─────────────────── cdac (P) ── top_p ─┐
        bias ─ vcm, vtail, vref decoupling   │
 clk ─ phase_gen ─ reset_b amplify tail_gate ─ comparator ─ outp/outn ─ sr_latch ─ decision ─ sar_logic ─ d9..d0, valid
        ▲ sample                             │                           trial, trial_b, sample ─┘ (to both cdac)
 vinn ─────────────────── cdac (N) ── top_n ─┘
 vinn ─ bootstrap ─ gate, well ┘
```

## Results

Every figure below comes from the clean-clone run of .ci/run on commit a62750f (CI), whose
`signoff run signoff/sar_adc.toml` ran every bench at the three corners, unless its row names
another run. The converter's codes and power come from the model bench, which converts the eight
test inputs again as transistors. The comparator is simulated from its extracted layout and every
other block from its schematic, which signoff still labels "met on the schematic", so the tables say
which figure depends on the drawn comparator. Worst means the worst of tt, ss_cold (ss, 1.08 V,
-40 C) and ff_hot (ff, 1.32 V, 105 C), each with vref = 1.0 V. The comparator's decision time is
taken with its inputs floating on the arrays' capacitance and the logic's inputs on decision, and
it misses 3 ns at ss_cold, which stands in signoff/pending. The [datasheet](doc/datasheet.md) gives
the figures at each corner with the main curves, and the [design review](doc/design_review.rst)
keeps the findings behind them.

| Row of the specification | Limit | Figure | Corner | Netlist | Met |
|---|---|---|---|---|---|
| Decision time, 1 mV input | at most 3 ns | 3.07 ns | ss_cold (tt 2.68, ff_hot 2.59) | comparator extracted | no, pending |
| Offset sigma, 30 mismatch samples | at most 2 mV | 1.48 mV | tt | comparator extracted | yes |
| Eight codes at typical, worst error | at most 2 LSB | 0 LSB | tt | comparator extracted | yes |
| Eight codes at every corner, worst error | at most 4 LSB | 0 LSB | every corner | comparator extracted | yes |
| Power from vdd and vref, logic included | at most 200 uW | 125.7 uW | tt | comparator extracted | yes |
| Amplifier-phase pole, real part | below 0 | -595 MHz | ss_cold (tt -632, ff_hot -692) | comparator extracted | yes |
| Regeneration pole, real part | above 0 | 397 MHz | ss_cold (tt 435, ff_hot 461) | comparator extracted | yes |
| Input-referred noise, fitted to the phase (stretch) | at most 0.4 mV | 0.32 mV | ff_hot (tt 0.28, ss_cold 0.25) | comparator extracted | yes |
| Offset sigma predicted from 1% steps (stretch) | none | 1.36 mV | tt | comparator extracted | printed |
| DNL, mismatch draw 1 | at most 0.5 LSB | 0.38 LSB | ff_hot (tt 0.37, ss_cold 0.375) | model | yes |
| INL, mismatch draw 1 | at most 1 LSB | 0.275 LSB | tt (ss_cold 0.265, ff_hot 0.27) | model | yes |
| SNDR, 2.489 MHz at -0.5 dBFS | at least 56 dB | 59.5 dB | ss_cold (tt 60.0, ff_hot 59.9) | model | yes |
| SNDR (stretch) | at least 59 dB | 59.5 dB | ss_cold | model | yes |
| Model against transistors, eight codes | at most 1 LSB | 0 LSB | every corner | model, comparator extracted | yes |
| Mismatches in the logic testbench | 0 | 0 of 2500 conversions | no corner | RTL in the model | yes |
| Conversions checked | at least 1000 | 2500 | no corner | RTL in the model | yes |
| Outputs unknown after reset, Icarus | 0 | 0 | no corner | RTL | yes |
| Flow violations, routing, antenna, design rules | 0 | 0 | slow and fast Liberty | routed logic | yes |
| Worst setup slack, 5% derate | at least 0 | 0.163 ns | slow Liberty | routed logic | yes |
| Worst hold slack, 5% derate | at least 0 | 0.110 ns | fast Liberty | routed logic | yes |

That run took 3072 s. Its `signoff run signoff/sar_adc.toml` met 36 of its 37 rows and held
decision_time open through signoff/pending, among the met rows the project row dnl_model_alone at
0.37 LSB (the model alone at tt, which the planted fault short_capacitor fails with 0.885 LSB), and
the faults early_valid and short_capacitor were caught. The comparator is also checked on
its own by `signoff run signoff/comparator.toml`: DRC clean, LVS matched (60 devices), 151 fF of
extracted wiring, and the decision time as above. That configuration ends in SIGNOFF OPEN, because
the decision time misses at ss_cold and because the bench drives the extracted comparator through
the schematics of bias, phase_gen and sr_latch, which are not drawn. The planted fault half_tail
cannot be judged while decision_time misses, so it stands in signoff/pending too.

The poles show the morphing at work. During the amplifier phase the diode-connected loads give a
pole in the left half-plane, and once the cross-coupling switches close the dominant pole sits in
the right half-plane, so the same stage regenerates. The loads run at about a third of the input
pair's gm/ID, so the amplifier phase gains 3.75 to 4.6 by its end, and the loads' offset and noise
are divided by that gain. The noise figure scales the .noise estimate of the held amplifier phase
by the one-pole variance factor of the phase's real length, because ngspice has no periodic noise
analysis and its devices are silent in transient.

The project adds rows of its own for the block figures that the design review asked for.

| Project row | Limit | Worst figure | Corner | Netlist |
|---|---|---|---|---|
| Gain at the end of the amplifier phase | at least 3 | 3.75 | ss_cold (tt 4.60, ff_hot 3.98) | comparator extracted |
| Noise, the comparator's share of 56 dB | at most 0.85 mV | 0.32 mV | ff_hot | comparator extracted |
| vtail droop as the tail turns on | at most 2% | 0.81% | ff_hot | comparator extracted |
| Latch threshold less the comparator's low level | at least 100 mV | 545 mV | ss_cold | comparator extracted |
| Tracking error after a full-scale step | at most 0.25 LSB | 0.0034 LSB | ff_hot | schematic |
| End of sampling, sample falling to drivers on | at most 1.5 ns | 1.385 ns | ss_cold | schematic |
| Smallest gap in the end-of-sampling order | above 0 | 0.075 ns | ff_hot | schematic |
| MSB settling error after 5.6 ns | at most 0.25 LSB | 0.051 LSB | ff_hot | schematic |
| Top-plate leakage over the bit cycles | at most 0.1 LSB | 0.083 LSB | ff_hot | schematic |
| Charge from vcm before the first evaluation | at most 0.1 LSB | 0.011 LSB | ff_hot | schematic |
| vcm at the first evaluation after reset | at most 10 mV off | 0.90 mV | tt | schematic |
| Safe-operating-area lines of bootstrap and DAC | 0 | 0 | all | schematic |
| Forward bias of an isolated p-well | at most 300 mV | 250 mV | ff_hot | schematic |
| reset_b while sampling | at most 0.1 V | 0.37 mV | ff_hot | schematic |
| Settled vcm | 0.49 to 0.51 V | 0.5001 V | ff_hot | schematic |
| Settled vtail | 0.31 to 0.5 V | 0.334 V | ff_hot (ss_cold 0.470) | schematic |
| SR latch delay | at most 0.25 ns | 0.168 ns | ss_cold | schematic |
| SR latch hold error | at most 10 mV | 0.066 mV | tt | schematic |
| SR latch outputs with both inputs low | at least 0.97 V | 1.08 V | ss_cold | schematic |
| DNL of the model alone at tt, the fault's short row | at most 0.5 LSB | 0.37 LSB | tt | model |

Runs outside CI, each recorded in the design notes or the design review:

| Run | Result |
|---|---|
| `make shifted-inputs`, inputs 0.25 LSB off centre both ways, three corners | every code exact (lead/shifted_schematic, comparator schematic, before the sampling switches of M1) |
| `make offset-corners`, 30 samples | 1.47 mV at ss_cold, 1.39 mV at ff_hot (comparator/offset_corners, comparator schematic, before the drawn comparator) |
| `make threshold-step` and its finer shifts, M1 stepped by 2 mV | codes move by 0.6 to 0.9 LSB against 1.11 LSB predicted from the slow ramp, so the match within 0.25 LSB is not shown (design review, R5 and V8) |
| `make crossings`, six crossings of the ranges | comparator_decision and sr_latch_function on commit d2e07ed: decision_time misses at tt, ss and ff at 1.08 V, 105 C (3.89, 4.30 and 3.55 ns) and by 0.2 ps at ss, 1.08 V, -40 C with the opposite passives; the other benches before the sampling switches of M1, where bootstrap_soa printed two lines at ff, 1.32 V, -40 C; every other row met (design notes of sar_adc) |
| bootstrap_soa at ff, 1.32 V, -40 C with the sampling switches of M1 | 2974 lines, the kicked gate at 1.643 V against 1.6 V (sampler/e4_soa_ff_cold), listed in signoff/pending |
| `make model-long` at tt, 512 hits a code, four mismatch draws, inputs at 0.12 to 2.49 MHz | worst DNL 0.36 LSB, INL 0.29 LSB, SNDR 59.5 dB, all from draw 3 (lead/model_long_2, on the comparator before this change) |

The comparator draws 44.5 uW at tt (comparator_decision, extracted, firing every cycle), above the
25 uW that the plan gave it, and the logic 60 uW. One adc_codes run takes 15 to 20 minutes on one
thread, and the model bench at one corner about as long, because it runs adc_codes again beside its
block runs and records.

## Using the IP

The converter is the subcircuit `sar_adc` in spice/sar_adc.spice, with its leaf cells netlisted
from cells/ and the logic synthesised from rtl/sar_logic.sv.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V supply and ground |
| vref | input | 1.0 V reference, decoupled inside the bias cell |
| vinp, vinn | input | differential input, common mode vref / 2 |
| clk | input | 70 MHz clock, 50% duty |
| rst_n | input | asynchronous reset, active low |
| d9 .. d0 | output | code of the last conversion, d9 the MSB |
| valid | output | high for one clock cycle after each complete conversion, when d9 .. d0 change |

The ideal transfer is code = floor(Vdiff / LSB) + 512, clipped to 0 and 1023, with
Vdiff = vinp - vinn. Reset holds the sampling switches open so the bootstrap capacitors charge.
The first falling clock edge after reset starts a full tracking phase of four cycles, and the first
valid follows 14 cycles after that edge, so every code marked valid comes from a complete
conversion.

## Tools

The project needs the tools of the machine image and the IHP SG13G2 kit under `$PDK_ROOT`
(ngspice, xschem, Yosys, KLayout, Magic, Netgen, Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, and Python 3 with NumPy and pytest), and the sign-off
command `signoff`. The datasheet's plots (`doc/plots.py`) also need matplotlib.
`signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in signoff/pending, which lists every figure not met yet
and every part of the specification not built yet.

## Commands

Sign-off, after building everything from source:

    make signoff

Tests, which build everything, run the project's own tests and then the sign-off:

    make check

Both install the Python packages that they use. While designing, one bench at one corner is
`signoff sim signoff/sar_adc.toml BENCH --corner tt`. The model runs on its own with
`make model` (one corner, `CORNER=tt` by default, block runs and the model's records without the
transistor run), and `make logic-sim` and `make flow` run the logic's testbenches and its flow.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | xschem schematics of the leaf cells (cdac.sch is typed out by cdac_sch.py) |
| spice | the hand-written top level |
| rtl, synth | conversion logic and its synthesis onto the kit's standard cells |
| model | the real-number SystemVerilog model around the RTL of the logic |
| flow | the OpenROAD-flow-scripts configuration, constraints and timing script of the logic |
| benches | ngspice testbenches, and the SystemVerilog testbenches of the model and the logic |
| measure | Python measurements that the benches call |
| tests | tests of the measurements, test inputs (cases) and planted faults (faults) |
| signoff | sign-off configuration, the locked limits and the pending list |
| layout | the comparator's KLayout script, the own LU.b and wide-metal check, and the picture script ([layout](doc/comparator_layout.png)) |
| corners | the crossings of the supply, temperature and passive ranges, run by `make crossings` outside CI |
| doc | [datasheet](doc/datasheet.md) with its plots and their script, design review and design notes |
