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

RESULTS_HERE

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
| doc | design review, design notes and datasheet |
