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

Every figure below comes from `signoff run signoff/sar_adc.toml` on the schematic netlists, the run
that CI repeats at every landing. Worst means the worst of tt, ss_cold (ss, 1.08 V, -40 C) and
ff_hot (ff, 1.32 V, 105 C), each with vref = 1.0 V. Nothing is extracted yet.

| Row of the specification | Limit | Figure | Corner | Met |
|---|---|---|---|---|
| Decision time, 1 mV input | at most 3 ns | 2.79 ns | ss_cold (tt 2.47, ff_hot 2.29) | yes |
| Offset sigma, 30 mismatch samples | at most 2 mV | 1.89 mV | tt | yes |
| Eight codes at typical, worst error | at most 2 LSB | 2 LSB | tt | yes |
| Eight codes at every corner, worst error | at most 4 LSB | 2 LSB | tt (ss_cold 1, ff_hot 1) | yes |
| Power from vdd and vref, logic included | at most 200 uW | 114 uW | tt | yes |
| DNL and INL (model) | 0.5 and 1 LSB | not built | | pending |
| SNDR near Nyquist (model) | at least 56 dB | not built | | pending |
| Model against transistors | within 1 LSB | not built | | pending |
| Offset sigma predicted from 1% steps (stretch) | none | 1.77 mV | tt | printed |
| Input-referred noise from .noise (stretch) | at most 0.4 mV | 1.31 mV | ss_cold (tt 0.72, ff_hot 0.76) | no |
| SNDR (stretch) | at least 59 dB | not built | | pending |
| Amplifier-phase pole, real part | below 0 | -83.9 MHz | ss_cold (tt -654, ff_hot -470) | yes |
| Regeneration pole, real part | above 0 | 614 MHz | ss_cold (tt 680, ff_hot 747) | yes |

Seven of the eight test codes convert exactly at every corner. The input at code 1002 comes out
as 1000 at tt and 1001 at ss_cold and ff_hot, each time from the decision of bit 1, whose residue is half an LSB.
The logic takes 59 uW of the 114 uW at tt and the reference 21 uW. One adc_codes run takes about 15 minutes on one thread, and the whole of CI took 25 minutes on 8 cores.

The poles show the morphing at work. During the amplifier phase the diode-connected loads give a
pole in the left half-plane, and once the cross-coupling switches close the dominant pole sits in
the right half-plane, so the same stage regenerates. The noise figure is an estimate from .noise in
the amplifier phase, because ngspice has no periodic noise analysis and its devices are silent in
transient. It misses the stretch goal by about three times at ss_cold, and how much of the SNDR budget that costs is for the model to show.

The project adds rows of its own for the block figures that the design review asked for.

| Project row | Limit | Worst figure | Corner |
|---|---|---|---|
| Tracking error after a full-scale step | at most 0.25 LSB | 0.129 LSB | ss_cold |
| End of sampling, sample falling to drivers on | at most 1.5 ns | 1.16 ns | ss_cold |
| Smallest gap in the end-of-sampling order | above 0 | 0.074 ns | ss_cold |
| MSB settling error after 5.6 ns | at most 0.25 LSB | 0.045 LSB | ff_hot |
| Top-plate leakage over the bit cycles | at most 0.1 LSB | 0.058 LSB | ff_hot |
| Safe-operating-area warnings of bootstrap and DAC | 0 | 0 | all |
| Forward bias of an isolated p-well | at most 300 mV | 252 mV | ff_hot |
| vtail droop as the tail turns on | at most 2% | 0.79% | ff_hot |
| Latch threshold less the comparator's low level | at least 100 mV | 546 mV | ss_cold |
| reset_b while sampling | at most 0.1 V | 0.28 mV | ff_hot |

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
(ngspice, xschem, Yosys and Python 3 with NumPy and pytest), and the sign-off command `signoff`.
`signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in signoff/pending, which lists every figure not met yet
and every part of the specification not built yet.

## Commands

Sign-off, after building everything from source:

    make signoff

Tests, which build everything, run the project's own tests and then the sign-off:

    make check

Both install the Python packages that they use. While designing, one bench at one corner is
`signoff sim signoff/sar_adc.toml BENCH --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | xschem schematics of the leaf cells (cdac.sch is typed out by cdac_sch.py) |
| spice | the hand-written top level |
| rtl, synth | conversion logic and its synthesis onto the kit's standard cells |
| benches | ngspice testbenches |
| measure | Python measurements that the benches call |
| tests | tests of the measurements, test inputs (cases) and planted faults (faults) |
| signoff | sign-off configuration, the locked limits and the pending list |
| corners | the crossings of the supply, temperature and passive ranges, run by `make crossings` outside CI |
| doc | design review, design notes and datasheet |
