# comparator design notes

The comparator is the morphing comparator of "A low offset dynamic comparator with morphing amplifier" (Chapter 3, Section 3.2). M1/M2 (48u/0.42u, 20 um2) are the input pair and M7/M8 (6u/0.35u) the loads. M3/M4 close the diode connection while amplify is high and M5/M6 the cross-coupling while it is low. In reset, M9/M10 only equalize the two sides, and the diode-connected loads lift both to just under their threshold, which serves as the reset level V_XX.

The amplifier phase gains because the loads run at about a third of the pair's gm/ID. Its DC gain is 2.6 to 2.8, and the transient gain at the end of the phase is higher (3.7 to 6.2), because the outputs first slew down from V_XX with the loads nearly off and the pair's current integrates on the core nodes. At ss_cold the phase ends before that slew does: the weaker load carries 4.1 uA when amplify falls (load_current_ua, 28.6 uA at tt and 55.3 uA at ff_hot), and the loads take over once the cross-coupled gates have followed the cores. The tail M11 (forty 1u/0.5u fingers, a mirror of the bias replica) keeps its gate at vtail, and M12 below it switches the tail on while reset_b is high and cuts it once the outputs differ. Each output is sensed by a scaled copy of a load (M13, a sixth of M7) against two tail units (M14), which trips a few tens of mV above the regeneration common mode at every corner. A NAND with amplify_b holds both outputs high until regeneration starts, and the losing side's sink is cut once the outputs differ.

## Results

The schematic, with 3 fF of estimated wire on each core and load gate node, gives the figures below. They were all run after the sink fix (x6/x7), on the netlist of commit e89aaf0.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| decision_time_ns | 2.13 | 2.47 | 2.04 | final_sinkfix |
| amp_gain | 4.93 | 6.22 | 3.74 | final_sinkfix |
| low_frequency_gain | 2.75 | 2.82 | 2.63 | final_sinkfix |
| vn_mv_rms (fitted to the phase) | 0.34 | 0.30 | 0.39 | final_sinkfix |
| static_vn_mv_rms | 0.32 | 0.29 | 0.37 | final_sinkfix |
| phase_noise_factor | 1.10 | 1.06 | 1.11 | final_sinkfix |
| amp_pole_mhz | -658 | -607 | -717 | final_sinkfix |
| latch_pole_mhz | 504 | 460 | 531 | final_sinkfix |
| latch_margin_mv | 613 | 547 | 689 | final_sinkfix |
| vtail_droop_pct | 0.38 | 0.21 | 0.67 | final_sinkfix |
| load_current_ua | 28.6 | 4.1 | 55.3 | final_sinkfix |
| comparator_power_uw | 31.9 | 21.4 | 49.8 | final_sinkfix |
| offset sigma, 30 samples (mV) | 1.56 | 1.47 | 1.39 | offset_tt, offset_corners |
| offset sigma predicted from 1% steps (mV) | 1.54 | not run | not run | sensitivity_tt |

The run folders are under /work/runs/comparator/ and were made by these commands:

| Run | Command |
|---|---|
| final_sinkfix | `signoff sim signoff/sar_adc.toml comparator_decision comparator_noise comparator_poles --corner tt,ss_cold,ff_hot -j 2 --out /work/runs/comparator/final_sinkfix` |
| offset_tt | `signoff sim signoff/sar_adc.toml comparator_offset --corner tt --samples 30 -j 2 --out /work/runs/comparator/offset_tt` |
| offset_corners | `make offset-corners`, which writes build/signoff/offset_corners, copied there |
| sensitivity_tt | `signoff sim signoff/sar_adc.toml offset_sensitivity --corner tt --out /work/runs/comparator/sensitivity_tt` |

Every row that these benches feed is met at the three corners (decision_time, amp_gain, noise_budget and the stretch row noise, amplify_pole, regeneration_pole, vtail_droop, latch_margin and offset_sigma). The decision time is 2.47 ns at ss_cold against 3 ns, inside the 2.6 ns we aim at before the layout adds its wiring. amp_gain is at least 3.74 (ff_hot) against 3. The fitted noise is at most 0.39 mV against 0.85 mV (aim 0.6), which also meets the 0.4 mV stretch row, though by only 14 uV at ff_hot. Every one of the 90 offset samples was measured. At tt the offset sigma of 1.56 mV is just inside the 1.6 mV aim, but a 30-sample sigma spreads by about 13%, so the estimate cannot tell the two apart.

The drawn comparator, simulated from its extracted layout with the other blocks as schematics, gives the figures below in the clean-clone CI run of commit a62750f (`signoff run signoff/sar_adc.toml`), whose comparator is that of commit d2e07ed. comparator_decision puts each input on the array's 2.2 pF and 108 fF of plate parasitic, floating as in a conversion, and loads decision with the logic's eight inputs.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| decision_time_ns | 2.68 | 3.07 | 2.59 |
| amp_gain | 4.60 | 3.75 | 3.98 |
| vn_mv_rms (fitted to the phase) | 0.28 | 0.25 | 0.32 |
| amp_pole_mhz | -632 | -595 | -692 |
| latch_pole_mhz | 435 | 397 | 461 |
| latch_margin_mv | 611 | 545 | 687 |
| vtail_droop_pct | 0.47 | 0.24 | 0.81 |
| load_current_ua | 7.7 | 0.93 | 20.6 |
| comparator_power_uw | 44.5 | 26.9 | 72.9 |
| offset sigma, 30 samples (mV) | 1.48 | | |

decision_time misses 3 ns at ss_cold by 0.07 ns and stands in signoff/pending (see "Decision time over 3 ns with floating inputs" below). The slowest evaluation there is the first of a conversion, which follows the four cycles of sampling, so the cores and the tail node start from a higher reset level. M12 of 12 um costs power: with 8 um the same bench gave 35.7 uW at tt and 56.0 uW at ff_hot, so the 0.09 ns it saves at ss_cold take about 9 uW at tt and 17 uW at ff_hot. Each layout draws its mismatch samples anew, since the draws follow the extracted devices, so the 30-sample offset sigma moves by its own spread between layouts. The layout before this change gave 1.29 mV and a scratch layout on the way 1.72 mV, all with a pair of the same area.

offset_sensitivity agrees with the mismatch run at tt (1.54 against 1.56 mV). It puts 1.23 mV on the input pair, 0.61 mV on the loads (m7_vth_sensitivity -0.28) and 0.69 mV on the switches together, of which 0.52 mV is the PMOS halves of the diode switches (M3b/M4b) and 0.41 mV their NMOS halves. The pair and the loads sit on their budgets of 1.2 and 0.6 mV. The switches take more than their 0.3 mV, and they are the first place to look if the offset needs more margin.

comparator_decision and offset_sensitivity write their own decks, and make threshold-step runs adc_codes through measure/comparator_threshold_step.py. All three find the devices by their nets through measure/comparator_devices.py, in whichever netlist is simulated, and step or sum every finger of a device together. The extracted netlist must therefore keep the net names core_p, core_n, load_gate_p, load_gate_n, tail, sense_p, sense_n, sink_p and sink_n, so the layout labels them. The sensitivity_tt run found every device this way on the schematic and ran all its decks (the nominal run, the 16 steps and the close ramp of each) without an ngspice error. It was not run on an extracted netlist.

## History of the design

Each note keeps the cause, the fix and the run that showed it. Run folders named in notes written before the sink fix were lost in a machine restart and were not remade, so those figures cannot be reopened. Where a note gives a figure of the present design, it names a run that still stands under /work/runs/comparator/.

Unless a note names a bench, the runs below were scratch copies of the comparator_decision testbench (same stimulus, bias, phase_gen and sr_latch, with the comparator sizes changed one at a time).

## Regeneration twice as slow as a wired latch at ss_cold

Cause: near vdd/2 at 1.08 V neither half of a transmission gate conducts well. A TG of 8 um NMOS and 8 um PMOS measured 6.6 kOhm at 0.54 V but 0.6 kOhm at 0.40 V (ss_cold, DC). The cross-coupling switch sits inside the positive feedback loop, so its delay adds to the regeneration time constant. From the AC admittance at the balanced point, the time constant was 0.42 ns with the cross-coupling wired and 1.0 to 1.5 ns through the switches.

Fix: C5 and C6 (8.5 um x 8.5 um cap_cmim, about 110 fF) bridge the cross-coupling switches and carry the fast part of the feedback. The switches still set the DC levels.

Run: scratch decision testbench, ss_cold, 1 mV input: 4.04 ns without C5/C6, 3.04 ns with them.

C5 and C6 were removed in the second round, once the lower common mode let the NMOS halves conduct (see "Regeneration slow with low-gm/ID loads").

## Decision waited for the losing output to reach the latch threshold

Cause: the common mode during regeneration (0.69 to 0.75 V at tt) sat above the NAND threshold of the latch (0.61 V at tt). Once regenerated, the losing side discharges with only half the tail current, and the latch flipped 0.8 ns after the winning side had reached vdd.

Fix: each output is buffered by a skewed inverter (M13 to M16) that trips just under the regeneration common mode, followed by a NAND with reset_b that holds the output high in reset. The outputs now swing rail to rail, which also settles the latch margin.

Run: scratch decision testbench, tt: 3.80 ns before, 3.03 ns after. comparator_decision now gives latch_margin_mv of 612 (tt), 546 (ss_cold) and 689 (ff_hot).

The skewed inverters were replaced by the replica sense in the second round (see "Skewed inverters far above the new common mode").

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

Without C5 and C6 the NMOS halves are back at 2 um.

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

Fix: none at the time. The 10 um diode switches brought vn_mv_rms at tt from 1.51 to 0.72. The gain of the amplifier phase later divided the loads and switches down (see "Amplifier phase without gain"), and the present design gives 0.34, 0.30 and 0.39 mV (final_sinkfix).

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

These buffers were replaced in the second round.

## Amplifier phase without gain

Cause: the loads (24u/0.25u) ran at the same gm/ID as the input pair (20u/1u), so the amplifier phase gained 0.92, 0.97 and 0.84 (tt, ss_cold, ff_hot). M7's threshold sensitivity was -0.93, and the loads gave 1.19 mV of the 1.77 mV predicted offset sigma.

Fix: the gain is the ratio of the pair's gm/ID to the loads', so the loads are now 6u/0.35u against a 48u/0.42u pair of the same area as before. Longer loads (8u/0.5u) gained 3.0 to 3.1 at DC and 3.6 to 4.9 at the end of the phase, but regenerated at 306 to 337 MHz only. comparator_noise now prints amp_gain, the differential output built between reset_b rising and amplify falling over the differential input, from a clocked copy of the bench circuit with +-0.25 mV on each plate. Pairs of cycles of opposite sign are differenced, so a common offset cancels.

Run: comparator_noise, amp_gain 5.17 (tt), 5.28 (ss_cold), 3.92 (ff_hot). offset_sensitivity at tt: m7_vth_sensitivity -0.24, loads 0.52 mV of 1.41 mV (run /work/runs/comparator/sensitivity_cand2, which still had C5 and C6). After the sink fix, amp_gain is 4.93 (tt), 6.22 (ss_cold) and 3.74 (ff_hot) (final_sinkfix), and the loads give 0.61 mV of 1.54 mV with m7_vth_sensitivity -0.28 (sensitivity_tt).

## Noise estimate blind to the phase length

Cause: comparator_noise integrated the static .noise of the held amplifier phase, which assumes a phase of many time constants. At ss_cold the first cut's phase (0.97 ns) was half its time constant (2.1 ns).

Fix: the bench scales the static figure by the square root of (1 - e^(-2T/tau)) / (1 - e^(-T/tau))^2, with tau from a fit of the held circuit's AC response and T measured from reset_b to amplify in the clocked circuit of the same run. The static figure is printed beside it as static_vn_mv_rms. The first cut gave vn_mv_rms = 0.75, 2.73 and 0.87 mV this way (factor 4.4 at ss_cold).

Run: comparator_noise on the first cut, /work/runs/comparator/noise_method. The present design gives phase_noise_factor 1.06 to 1.11 (final_sinkfix).

## Regeneration slow with low-gm/ID loads

Cause: in the regeneration phase the loads alone give the positive feedback, and at low gm/ID they give little of it for the capacitance of the core nodes. With 8u/0.5u loads and a 64u/0.32u pair the regeneration pole was 306 to 337 MHz and ss_cold decided in 4.1 ns. C5 and C6 (110 fF) also loaded the amplifier phase differentially (amp pole -84 MHz at ss_cold).

Fix: C5 and C6 were removed, the pair narrowed to 48u/0.42u (less drain capacitance) and the loads shortened to 0.35 um. Wider switches added more capacitance than they took resistance away (4u TG halves made ss_cold 0.35 ns slower), so M3/M4 are 2u and M5/M6 4u.

Run: comparator_poles, latch_pole_mhz 460 (ss_cold) to 531 (ff_hot).

## Skewed inverters far above the new common mode

Cause: the loads' larger overdrive brought the regeneration common mode down to 0.38 to 0.61 V. The skewed inverters (1.5u PMOS, 0.3u/1u NMOS) then read both sides as low, and the winning side had to climb about 0.3 V before its inverter tripped.

Fix: each sense node compares a scaled copy of a load (M13, gate on the core node) with two units of the tail mirror (M14, gate on tail_gate). Both follow the corner, so the trip stays a few tens of mV above the common mode. A plain inverter (1u PMOS, 0.5u NMOS) trips 0.13 to 0.17 V above it and gave 3.16 ns at ss_cold.

Run: comparator_decision, ss_cold: 3.86 ns with the skewed inverters, 2.82 ns with the first sizes of the replica sense.

## The previous decision reached the next amplifier phase

Cause: with the sink on tail_gate, the losing side's sense node stayed high through reset, and pulling it down as the next phase began kicked its core node through M13. The clocked circuit of comparator_noise showed about 5 mV at the cores with the sign of the previous decision, and amp_gain came out at -10 at ss_cold.

Fix: M17/M18 hold the sense nodes low while amplify is high, and the NANDs take amplify_b in place of reset_b.

Run: comparator_noise, ss_cold: amp_gain -10.3 before, 5.2 after.

## Outputs drifting after the tail cut

Cause: once the tail was cut the losing core drifted up, its sense node was pulled down by the still-running sink, and both outputs went high, which turned the tail on again. One variant gave latch_margin_mv = -114 at tt.

Fix: M19/M20 cut the sinks with the tail, so the sense nodes hold their state until reset. The next note changed which sink is cut.

Run: comparator_decision: latch_margin_mv 613, 547 and 689.

## Winning sense node frozen by the sink cut

Cause: M19/M20 first took tail_enable, so both sinks stopped as soon as the outputs differed. In one ss_cold sample of make offset-corners, an evaluation near the trip point cut the tail while the winning side's sense node was still at 0.55 V. Its core went on to vdd, but with M13 off and the sink cut nothing pulled the sense node down, outn stayed near 0.5 V and the latch held no decision at the end of the half cycle.

Fix: each sink is now cut only when its own side has lost (x6/x7, nand2b of the two outputs), so the winning side's sink stays on until its output is fully high. The losing side's sense node holds high without drawing current.

Run: make offset-corners, ss_cold sample 7 (build/signoff/offset_corners, copied to /work/runs/comparator/offset_corners_1). With the fix, comparator_decision gives 2.13 ns (tt), 2.47 ns (ss_cold) and 2.04 ns (ff_hot) (final_sinkfix), and make offset-corners measured all 30 samples at ss_cold and at ff_hot (offset_corners).

## vtail sagged over the cycles

Cause: phase_gen pulled tail_gate to vss in every reset, so every cycle took the charge of the tail gate from vtail. Firing every cycle, vtail fell from 408 to 380 mV over ten cycles at tt. We take this to be why one comparator_offset sample was metastable near -0.9 mV in its first evaluations and tripped at +0.8 mV later on the ramp, which failed it with "the decision changed while the input held still".

Fix: tail_gate now stays at vtail, M11 sits on top of M12, and M12 switches the tail (tail_enable = reset_b and not outp xor outn). The charge that M11's source node takes on each cycle returns in reset.

Run: comparator_offset, 30 samples at tt, /work/runs/comparator/offset_cand1 (one sample failed) and /work/runs/comparator/offset_cand2 (30 of 30). phase_gen_timing: vtail_sag_pct 0.015 at tt.

## A bleed on the tail node cost the gain

Cause: a small NMOS from the tail node to vss while amplify is high was meant to hold the tail and core nodes near their operating levels in reset. It also removed most of the slew at the start of the phase, which is where most of the gain is built.

Fix: not used.

Run: comparator_noise, tt: amp_gain 1.81 with the bleed (0.15u/2u), 3.86 without.

## Half a tail still met the decision time

Cause: with the faster regeneration the decision time hardly depends on the tail current at ff_hot. With 20 of the 40 tail fingers, comparator_decision gave 3.07 ns (tt), 3.67 ns (ss_cold) and 2.75 ns (ff_hot) on the design before C5 and C6 were removed, so the fault half_tail would not have failed at ff_hot.

Fix: the planted fault now draws M11 with 10 fingers. That gave 3.93 ns at ff_hot.

Run: comparator_decision at each corner with the patched schematic, /work/runs/comparator/fault_half_*, fault_q_ff and fault_final. After the sink fix the patched schematic gives 4.45 ns (tt), 5.54 ns (ss_cold) and 3.99 ns (ff_hot) (fault_half_tail, comparator_decision on a copy of the branch with tests/faults/half_tail.patch applied).

## Power over its budget

Cause: at tt the comparator draws 379 fC from vdd in each cycle of the bench, 31.9 uW. The tail (141 uA) takes 238 fC of it, flowing for 1.7 ns from reset_b rising until the outputs differ. The two sense branches take 44 fC and the standard cells 97 fC. Much of the cells' share flows while regeneration is still undecided, when both sense nodes and the NAND outputs sit between the rails for about a nanosecond and every gate that reads outp and outn conducts from rail to rail (the cells together drew up to 100 uA). The rest flows at the two clock edges, when the NOR charges M12's gate and the low output returns high. The 25 uW of the power budget would leave the tail only about 160 fC.

Fix: none. The sink fix brought comparator_power_uw at tt from 34.3 uW (final_blocks) to 31.9 uW (final_sinkfix). We tried two cheap changes and kept neither:

| Change | Power at tt | Decision time at ss_cold | Run |
|---|---|---|---|
| M11 with 30 fingers, M13/M15 at 1.45u to scale the sense with the tail | 29.0 uW | 2.55 ns | power_try1 |
| as above, with M14/M16 one tail unit | 44.2 uW | 3.73 ns | power_try2 |

A quarter less tail saves 9% of the power and costs 0.08 ns at ss_cold, where the margin is kept for the layout's wiring. The single-unit sinks move the trip far above the common mode. We take it that the winning side must then rise further before its output turns and the tail stays on longer, and every corner misses 3 ns. Even the planted fault, with a quarter of the tail, draws 25.6 uW at tt (fault_half_tail). The tail is sized for ss_cold, where the comparator draws 21.4 uW, and we leave it 6.9 uW over its share at tt. The converter's own row allows 200 uW at tt.

Run: comparator_decision, final_sinkfix, power_try1 and power_try2 (each has a how.txt with its schematic change). The breakdown comes from a scratch copy of the final_sinkfix tt deck with the standard cells on their own supply (power_breakdown_tt).

## Decision time over 3 ns with floating inputs

Cause: comparator_decision drove each input through 100 ohm and loaded each latch output with one inv_1. In the converter the inputs float on the top plates and decision drives eight logic inputs. tail_enable coupled 0.985 fF into inp and 0.002 fF into inn, because inp's track lay two pitches from it, and the rising edge stayed on the floating plate as about half a millivolt towards a 1 decision. At ff_hot both sense nodes then tripped, the winning output dipped to 0.19 V, and the latch waited for it to recover. The falling decision also passes both latch gates, and the second drives the logic's load. The bench as it is now gave 2.99, 3.48 and 2.98 ns at tt, ss_cold and ff_hot on the cell of commit 5e850e4.

Fix: inp and inn are twisted in the pair channel, stretched to one length and placed between the core tracks, so each sees core_n along one half and core_p along the other, and tail_enable rises from M12 on lines of its own outside the channel. The extracted coupling from tail_enable is now 0.027 fF into inp and 0.002 fF into inn. The SR latch gates are nand2_2, and M12 is 12 um. This brought tt to 2.68 ns and ff_hot to 2.59 ns, but ss_cold still misses 3 ns by 0.07 ns, and the row stays pending with that figure.

Every change that brought the outputs down earlier (a faster or larger tail, a stronger sense, a longer amplifier phase) also let both sense nodes rise past the NAND threshold while the cores sat at their common-mode low, so both outputs fell and the latch waited for the winning one to recover. A lower trip point kept the winning output high but waited longer for the losing core, which at ss_cold falls on about half the tail current of a pair with 0.4 V of gate drive. A hold on the winning output (an NMOS on each sense node, driven by the inverted other output) removed that wait and let a tail of 48 fingers pay off, with 2.86 ns at ss_cold, 1.94 ns at tt and 1.70 ns at ff_hot. It was not kept, because it made each decision depend on the previous one. With the hold at 0.5 um, a ramp that started from a 1 decision at ff_hot stayed at 1 down to 0.008 mV, while from a 0 decision it turned at 0.30 mV, and at 0.3 um it also stayed at 1 down to 0.008 mV. The hold turns a dip of both outputs into a race between them, and the SR latch loads the two outputs differently according to the decision it holds. At 0.15 um the memory was gone, but so was the gain (3.24 ns at ss_cold). Meeting 3 ns at ss_cold needs a sense that ignores the cores' common mode without slowing the losing side or racing the outputs, which this work did not find.

Each row below is comparator_decision at ss_cold on a scratch copy of the cell. The rows marked kept are the steps taken, in order, from commit 5e850e4. The others start from step A (SR latch of nand2_2, M12 of 8 um) or step B (this design) and change one thing. The latch column is the row's decision time and the output column is the losing comparator output crossing 0.1 vdd, the worst of each. On the schematic, A gives 2.60 ns and B 2.59 ns, and the schematic rows compare with those.

| From | Change | Latch (ns) | Output (ns) |
|---|---|---|---|
| kept | inputs twisted, inn's tracks shorter than inp's | 3.29 | 3.02 |
| kept | inputs twisted at one length, tail_enable off the channel | 3.24 | 2.97 |
| kept | SR latch of nand2_2 (A) | 3.16 | 3.02 |
| kept | M12 of 12 um (B, this design) | 3.07 | 2.93 |
| A | M12 of 16 um | 3.10 | 2.96 |
| A | M12 of 4 um | 3.57 | 3.42 |
| A | M13 to M16 twice as wide, schematic | 2.80 | 2.18 |
| A | nor2b_2 for the tail enable, schematic | 2.85 | 2.23 |
| A | M12 gated by reset_b directly, no tail cut | 3.46 | 1.82 |
| A | sink of each sense node mirrored from the other core, schematic | 2.93 | 2.71 |
| B | M11 of 48 fingers | 3.38 | 2.59 |
| B | M11 of 48 fingers, M14 and M16 of 2.4 um | 3.05 | 2.92 |
| B | M14 and M16 of three tail units | 3.62 | 3.47 |
| B | amplifier phase of three dlygate4sd3_1 | 4.34 | 2.27 |
| B | amplifier phase of dlygate4sd3_1 and dlygate4sd2_1 | 3.15 | 3.00 |
| B | input pair of 40u/0.5u | 3.03 | 2.89 |
| B | output hold of 0.5 um, schematic | 2.64 | 2.50 |
| B | output hold of 0.5 um and M11 of 48 fingers, schematic | 2.37 | 2.24 |
| B | output hold of 0.5 um and M11 of 56 fingers, schematic | 2.73 | 2.52 |
| B | output hold of 0.5 um and M11 of 48 fingers | 2.86 | 2.75 |
| B | output hold of 0.3 um and M11 of 48 fingers | 2.84 | 2.72 |
| B | output hold of 0.15 um and M11 of 48 fingers | 3.24 | 2.70 |

Run: `signoff sim signoff/comparator.toml comparator_decision --corner ss_cold` on each copy (with --schematic where the row says so), and at tt and ff_hot for the kept steps and the hold of 0.5 um. The memory was read from a copy of the close ramp of model_parameters' offset run at ff_hot, preceded by one evaluation at +1 mV or -1 mV. The crossings, with this bench, are in signoff/pending and in the design notes of sar_adc.
