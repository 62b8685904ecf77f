# sar_adc design notes

## No operating point for the whole converter

Cause: while rst_n is low the boost nodes of both bootstraps connect to nothing but capacitors,
and so did the top plates of both arrays until they were held at vcm in reset (see the cdac
notes). The DC matrix is singular, and ngspice reported "Transient op failed, timestep too small"
after gmin and source stepping.

Fix: adc_codes sets `rshunt=1e12`, which gives every node 1 pA/V to ground. That is below the
top-plate leakage of the switches at tt. The boost nodes still float in reset, so the option stays.

Run: a scratch copy of adc_codes at tt, 430 ns, before and after. The operating point failed before
and was found after.

## Top-level run too slow for CI

Cause: about 1,750 PSP transistors, of which 1,340 are the synthesised logic, evaluated at every
timepoint. With the configuration's reltol=1e-4 and gear integration, 80% of the timepoints fall
within 2.5 ns of a clock edge (median step 20 ps), and adc_codes at tt had not finished after
20 minutes. Profiling with `rusage` put about 85% of the run in the device load, so the time goes
with the number of timepoints and solver options can only trade points for robustness.

Fix: adc_codes runs with trapezoidal integration at reltol=1e-3 and a maximum step of 100 ps
(`tran 1n 1632n 0 100p`). It takes 15 to 20 minutes a corner on one thread, against the plan's 5.

Trapezoidal at reltol=1e-3 without the 100 ps step would take about half the time, but on the
repaired circuits with the extracted comparator it still stops with "timestep too small", at
625 ns (tt), 224 ns (ss_cold) and 9 ns (ff_hot), each time in an isolbox diode of the P bootstrap
(/work/runs/lead/probe_trap, 323 s for the three).

Run: adc_codes at tt, ss_cold and ff_hot in CI. The seconds of the last whole run are in the
design review (R10).

## Timestep too small with shifted inputs

Cause: on the first cut, adc_codes with every input moved by +0.25 LSB stopped with "timestep too
small" at tt. Every stop fell 1.7 to 2.2 ns after a rising clock edge, while the comparator
regenerated, with the time step at 1.25e-21 s, and the device named was only where Newton's check
last failed (an isolbox diode, or vdd once the isolboxes were replaced by capacitors). We tried
solver settings on the first 650 ns of that case at tt:

| Setting | Result |
|---|---|
| trap, reltol=1e-3, 100 ps step (CI) | stops at 537.5 ns, 269 s |
| same with itl4=100 | stops at 537.5 ns |
| trap, reltol=1e-3, no forced step | stops at 523.5 ns, 170 s |
| same with KLU | stops at 195.0 ns |
| same with vntol=1e-5, abstol=1e-10 | stops at 395.0 ns |
| same with vntol=1e-4, abstol=1e-9 | stops at 523.3 ns |
| same with gmin=1e-10 | stops at 223.5 ns |
| same with rshunt=1e9 | stops at 166.5 ns |
| same with xmu=0.3 | stops at 194.7 ns |
| same with 100 pF on vdd | stops at 425.5 ns |
| same without the bootstrap isolboxes | stops at 523.6 ns |
| same without any isolbox | stops at 166.5 ns |
| trap, reltol=1e-3, trtol=2 | stops at 623.9 ns |
| gear maxord=2, reltol=1e-3 | stops at 166.0 ns |
| gear, reltol=1e-4, no forced step | completes, 535 s |
| gear, reltol=1e-3, trtol=2, no forced step | completes, 372 s; whole run 1163 s |

Fix: the repairs of the cdac. With the downs after the ups and the top plates held at vcm in
reset, CI's setting completes the case, also with the old comparator, so the breakdown came from
the top plate dipping below ground at the end of sampling rather than from the deck.

Run: scratch copies of adc_codes on the first cut, one thread each on a loaded machine (their run
folders were lost with a restart of the machine; the figures were recorded as each run ended).
On the repaired circuits: CI's setting 1139 s and gear at reltol=1e-3 with trtol=2 1315 s
(/work/runs/lead/probe_N_ci and probe_N_t2), the repaired cdac with the old comparator 1208 s
(/work/runs/lead/isolate_oldcomp), all with every code exact. `make shifted-inputs` at the three
corners (/work/runs/lead/shifted_schematic) converts every code exactly.

## Code 1002 converted low

Cause: at the end of sampling the down drivers turned on about 100 ps before the up drivers, so the
P top plate dipped to -0.41 V and its top-plate switch conducted with its gate at 0 V. The residue
was already 1.9 LSB wrong at the first evaluation, and the input at code 1002 came out as 1000 at
tt and 1001 at ss_cold and ff_hot.

Fix: the downs now follow the ups (see the cdac notes), and the project row msb_trial_charge holds
the charge drawn from vcm before the first evaluation to 0.1 LSB.

Run: adc_codes at tt on the repaired cdac converts all eight codes exactly, also with the inputs
moved by +0.25 LSB (/work/runs/lead/probe_N_ci).

## Crossings of the ranges

`make crossings` runs the shortest bench of each block at six corners outside the locked set:
tt at 1.08 V and 105 C (tt_hot_low), ss at 1.08 V and 105 C (ss_hot_low), ff at 1.08 V and 105 C (ff_hot_low), ff at 1.32 V and -40 C
(ff_cold_high), and the slow and fast corners with the opposite passives (ss_cold_bcs, ff_hot_wcs).
The corners live in corners/crossings.toml, which includes signoff/sar_adc.toml, so CI does not
run them. The other blocks are simulated from their schematics, and the comparator as marked:

| Row | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| decision_time, extracted comparator (ns, at most 3) | 4.30 | 3.55 | 1.80 | 3.00 | 2.58 |
| latch_margin (mV), extracted comparator | 548 | 563 | 679 | 545 | 687 |
| vtail_droop (%), extracted comparator | 0.46 | 0.81 | 0.51 | 0.29 | 0.66 |
| vtail_v (V) | 0.411 | 0.334 | 0.387 | 0.481 | 0.318 |
| vcm_level (V) | 0.5001 | 0.5000 | 0.5000 | 0.5000 | 0.5003 |
| reset_while_sampling (mV) | 0.18 | 0.26 | 0.35 | 0.16 | 0.33 |
| latch_delay (ns) | 0.169 | 0.124 | 0.086 | 0.168 | 0.094 |
| latch_hold (mV) | 0.11 | 0.08 | 0.04 | 0.07 | 0.06 |
| tracking_error (LSB) | 0.0016 | 0.0054 | 0.0060 | 0.031 | 0.0022 |
| end_of_sampling (ns) | 1.47 | 1.01 | 0.64 | 1.35 | 0.75 |
| sampling_order (ns) | 0.164 | 0.101 | 0.068 | 0.132 | 0.075 |
| msb_settling (LSB) | 0.0034 | 0.048 | 0.0069 | 0.0021 | 0.046 |
| top_plate_leakage (LSB) | 0.0013 | 0.065 | 0.0009 | 0.0013 | 0.072 |
| msb_trial_charge (LSB) | 0.0008 | 0.035 | 0.0002 | 0.0004 | 0.035 |
| bootstrap_soa (lines) | 0 | 0 | 2 | 0 | 0 |
| well_forward_bias (mV) | 223 | 255 | 259 | 215 | 251 |

Run: the same runs as `make crossings` three at a time, before the sampling switches of M1 and
before tt_hot_low was added. Every bench took under 5 minutes (cdac_tracking 207 to 292 s, the
others under 72 s). The rows of comparator_decision (decision_time, latch_margin, vtail_droop) and
of sr_latch_function (latch_delay, latch_hold) were run again on commit d2e07ed, with the extracted
comparator on floating top plates and the nand2_2 latch, by `signoff sim corners/crossings.toml
BENCH --corner ...` at each crossing. comparator_decision also gives 3.89 ns at tt_hot_low.
decision_time misses at the three hot low-supply crossings and, by 0.2 ps, at ss_cold_bcs, and
bootstrap_soa at ff_cold_high. All stay listed in signoff/pending.

### Decision time at ss_hot_low and ff_hot_low

Cause: at 105 C and 1.08 V the slow PMOS loads need most of the supply to carry the tail current,
so the core nodes fall to 0.30 V by the end of the amplifier phase while the tail node sits at
0.16 V. The input pair is then in triode and the amplifier phase ends with almost no gain. When
the cross-coupling closes, the load gates (0.44 V, still lagging the cores through the diode
switches) share their charge with the opposite cores, and the differential left at the start of
regeneration is near zero. Regeneration at a common mode of 0.38 V then takes until 4.3 ns.

Fix: none kept. Three attempts:

1. Forcing vtail below its bias value in a scratch copy of comparator_decision at ss_hot_low gave
   3.74 ns at 0.39 V, 3.45 ns at 0.37 V and 3.35 ns at 0.35 V, against 4.14 ns at the bias value
   of 0.41 V (read from reset_b to the comparator outputs, not the latch). The tail current alone
   does not recover it.
2. The amplifier phase timed by the tail current instead of the delay chain, since the chain is
   slowest exactly where the phase must be shortest. A node refilled to vdd in reset is
   discharged by eight copies of the bias replica's unit (gates on vtail) onto a 7.6 fF MIM, and
   a detector ends the phase. On the schematic this gave 2.55 ns at ss_hot_low and 1.97 ns at
   ff_hot_low, but the phase at ff_hot shrank to 0.48 ns, and amp_gain fell to 3.56 there
   (/work/runs/hot/timer_hot_low, timer_locked).
3. The same timer on gate capacitance alone, whose phase spans 0.60 to 0.79 ns over all eight
   corners. On the schematic: 1.93, 2.55 and 1.87 ns at tt, ss_cold and ff_hot, 2.61 ns at
   ss_hot_low, and every other row met (/work/runs/hot/gate_timer_locked, gate_timer_crossings).
   With the extracted comparator it gave 3.07 ns at ss_cold, which misses the locked corner, and
   3.17 ns at ss_hot_low, 2.58 ns at ff_hot_low (/work/runs/lead/hot_ext_locked,
   hot_ext_crossings). At ss_cold the gain needs about 0.75 ns of phase, at ss_hot_low the pair
   leaves saturation after about 0.82 ns, and the tail current, which sets the timer, is nearly
   the same at both, so one timer does not fit both. The delay chain stays.

Run: /work/runs/lead/hot_probe (scratch decks run_0.39.sp to run_0.35.sp) for the first attempt.
The timer was not kept in phase_gen.

### Safe-operating-area lines at ff_cold_high

Cause: bootstrap_soa drives all ten bits of the array from one flip-flop, so the top plate swings by
the whole reference at once and reaches -0.38 V at 1.32 V and -40 C. The PMOS of the top-plate hold
switch then sees 1.70 V drain to source and drain to bulk, and the kit's check prints two lines.
In the converter the top plate stays between 0 and vref (cdac_tracking's top_min_v is 21 to 35 mV
at the three corners), but the bench's stimulus is harsher than the converter and we have not run
a bench that shows the hold switch inside its rating at this corner.

Fix: none yet.

Run: /work/runs/lead/crossings/bootstrap_soa.ff_cold_high.
