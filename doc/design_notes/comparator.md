# comparator design notes

The comparator is the morphing comparator of "A low offset dynamic comparator with morphing amplifier" (Chapter 3, Section 3.2). M1/M2 (20u/1u) are the input pair, M7/M8 (24u/0.25u) the loads, M3/M4 close the diode connection while amplify is high and M5/M6 the cross-coupling while it is low. Around that core we added C5/C6 across the cross-coupling switches, skewed inverters and NANDs as output buffers, and a tail cut (M12, driven by an XNOR of the outputs). In reset, M9/M10 only equalize the two sides, and the diode-connected loads lift both to just under their threshold, which serves as the reset level V_XX.

Unless a note names a bench, the runs below were scratch copies of the comparator_decision testbench (same stimulus, bias, phase_gen and sr_latch, with the comparator sizes changed one at a time).

## Regeneration twice as slow as a wired latch at ss_cold

Cause: near vdd/2 at 1.08 V neither half of a transmission gate conducts well. A TG of 8 um NMOS and 8 um PMOS measured 6.6 kOhm at 0.54 V but 0.6 kOhm at 0.40 V (ss_cold, DC). The cross-coupling switch sits inside the positive feedback loop, so its delay adds to the regeneration time constant. From the AC admittance at the balanced point, the time constant was 0.42 ns with the cross-coupling wired and 1.0 to 1.5 ns through the switches.

Fix: C5 and C6 (8.5 um x 8.5 um cap_cmim, about 110 fF) bridge the cross-coupling switches and carry the fast part of the feedback. The switches still set the DC levels.

Run: scratch decision testbench, ss_cold, 1 mV input: 4.04 ns without C5/C6, 3.04 ns with them.

## Decision waited for the losing output to reach the latch threshold

Cause: the common mode during regeneration (0.69 to 0.75 V at tt) sat above the NAND threshold of the latch (0.61 V at tt). Once regenerated, the losing side discharges with only half the tail current, and the latch flipped 0.8 ns after the winning side had reached vdd.

Fix: each output is buffered by a skewed inverter (M13 to M16) that trips just under the regeneration common mode, followed by a NAND with reset_b that holds the output high in reset. The outputs now swing rail to rail, which also settles the latch margin.

Run: scratch decision testbench, tt: 3.80 ns before, 3.03 ns after. comparator_decision now gives latch_margin_mv of 612 (tt), 546 (ss_cold) and 689 (ff_hot).

## A reset bleed slowed ss_cold

Cause: not analysed further. A 0.15u/4u NMOS from each side to vss during reset lowered the reset level as intended, but at ss_cold the decision took 5.08 ns, and one of the two judged cycles did not decide within the half cycle.

Fix: the bleed was removed. Reset only equalizes the two sides.

Run: scratch decision testbench, ss_cold: 5.08 ns with the bleed, 3.59 ns without.

## Tail current flowing after the decision

Cause: the tail stays on for the whole high half of the clock, although the decision is made in under 3 ns. A tail sized for ss_cold then costs far more than the 25 uW budget at tt.

Fix: M12 in series with the tail, gated by XNOR(outp, outn), cuts the tail once the outputs differ. Both outputs low reads as undecided, so the tail stays on if a buffer trips on the common mode.

Run: scratch decision testbench, tt, same tail: 48.2 uA average comparator current before, 18.7 uA after.

## Tail 35% weak with wide fingers

Cause: the bias replica is a single 1 um finger, and the narrow-width effect raises its threshold. At vtail = 0.387 V (tt, DC), a 20u/0.5u NMOS carried 144 uA in one finger, 94 uA in four and 70 uA in twenty, against 20 x 3.52 uA = 70 uA for the replica.

Fix: M11 is forty 1 um fingers, so it mirrors the replica 40 to 1 at every corner.

Run: comparator_decision, tt: 2.66 ns with 20u in four fingers, 2.33 ns with forty 1 um fingers.

## Amplifier phase latched at ss_cold

Cause: with 3 um NMOS halves, the diode connection at ss_cold is weaker than the coupling through C5/C6, and the amplifier phase already regenerates. comparator_poles fitted poles at +367 and +111 MHz in the amplifier phase.

Fix: the NMOS halves of M3/M4 are 10 um.

Run: comparator_poles, ss_cold: amp_pole_mhz = +366.6 before, -83.9 after. comparator_decision at ss_cold went from 2.65 to 2.79 ns.

## Coarse trip read while kickback moved the top plates

Cause: the coarse ramp of comparator_offset was read on the top plates at the moment q fell. Kickback had moved them by about 0.5 mV, so the fine ramp could miss the trip. It did for the 1% threshold step of M7 in offset_sensitivity.

Fix: the ramp is read on a spare reference node, and the fine ramp is centred 1.125 mV below it.

Run: offset_sensitivity, tt: failed with "no positive decision on the ramp" before, vos_sigma_mv = 1.67 after.

## .pz gives spurious poles in the regeneration phase

Cause: with the PSP models' internal nodes and the gates of phase_gen and the latch, .pz returned hundreds of poles near zero and on both sides of the axis at the balanced operating point, and gave up on the amplifier phase after its iteration limit.

Fix: comparator_poles runs an AC analysis at each operating point, and measure/comparator_poles.py fits a rational function (of order 2 or 3 in the runs so far) to the differential response between 1 MHz and 10 GHz.

Run: comparator_poles, tt: no figure before, amp_pole_mhz = -120.6 and latch_pole_mhz = 732 after (with the 3 um diode switches).

## Noise above the stretch goal

Cause: the amplifier phase gains only 0.92 to 0.97, so the loads and the diode switches are hardly divided down. With the 3 um diode switches, .noise at tt put 0.52 mV on each load, 0.53 mV on each PMOS half of the diode switches, 0.39 mV on each input device and 0.31 mV on each NMOS half.

Fix: none yet. The 10 um diode switches brought vn_mv_rms at tt from 1.51 to 0.72.

Run: comparator_noise: 0.72 mV (tt), 1.31 mV (ss_cold) and 0.76 mV (ff_hot), against 0.4 mV.

## Input pair short of headroom at ss_cold

Cause: with vcm = 0.5 V, the tail node sits at about 0.10 V during regeneration at ss_cold, so M11 is in triode and more tail width buys little. At the start of each evaluation the tail node also has to fall from about 0.34 V before the pair conducts, which takes most of the 0.9 ns amplifier phase.

Fix: none in this cell. Widening M11 from 40 to 56 fingers moved the ss_cold decision time from 2.79 to 2.76 ns.

Run: scratch decision testbench, ss_cold.

## Small sensitivities lost in the fine ramp's steps

Cause: the fine ramp moves 0.2 mV a cycle, and a 1% threshold step of a small device moves the offset by less than that. Two offset_sensitivity runs of nearly the same circuit gave 0.45 and 0.08 mV for the PMOS halves of the diode switches, which is the ramp's resolution rather than the device.

Fix: each sensitivity run adds a third ramp of +-0.25 mV (0.03 mV a cycle) around the fine result.

Run: offset_sensitivity, tt: vos_sigma_mv = 1.85 with two ramps, 1.77 with the third. The diode switches' PMOS halves now come out at 0.40 mV and the buffers at 0.17 mV.

## Larger buffer inverters cost more than they saved

Cause: the first offset_sensitivity runs put 0.45 mV of offset sigma on M13 and M15 (1.5u/0.13u), which the close ramp later showed to be mostly the fine ramp's resolution (0.17 mV). Doubling M13 to M16 in width brought the 30-sample offset sigma only from 1.89 to 1.86 mV. It raised the comparator power at tt from 27.4 to 32.9 uW and the tt decision time from 2.47 to 2.53 ns, which we put down to the losing side's inverter. Once the tail is cut its input stalls near the threshold (0.66 V at tt in the scratch runs), so it conducts for the rest of the half cycle.

Fix: the buffers were kept at 1.5u/0.13u and 0.3u/1u.

Run: comparator_decision and comparator_offset (30 samples), tt.
