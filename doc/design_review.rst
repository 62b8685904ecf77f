Design review
=============

The plan of the converter was reviewed before any circuit was designed. Each finding below was
shown with a failing case, and the plan was fixed before design started. The last column names the
bench or run of this project that covers the finding, with what it showed. Where a finding is not
covered yet, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The decision time was measured until the output difference reached 0.9 vdd. The losing
       output only falls to the tail node, so the difference never gets there and the measure
       never fires.
     - high
     - Measure from reset_b rising through vdd/2 to the SR latch output that falls, crossing
       0.1 vdd. The input sign changes in a set order, and the worst change of sign over the
       second of two conversions is printed.
     - comparator_decision measures this way and gives a finite value at every corner, on
       the extracted comparator 2.68 ns at tt, 3.07 ns at ss_cold and 2.59 ns at ff_hot
       (commit d2e07ed). tests/test_comparator_decision.py checks the measure on
       synthetic waveforms, one of which never falls and must fail.
   * - R2
     - At ff_hot the regenerated low level of the comparator sat only 0.06 to 0.12 V below the
       NAND latch threshold (0.69 V).
     - high
     - vcm near 0.5 V, and an output buffer inside the comparator where the margin is short.
     - The comparator senses each core node with a scaled copy of a load against two tail
       units and drives its output through a NAND, so the outputs swing rail to rail.
       comparator_decision prints latch_margin_mv, 611 at tt, 545 at ss_cold and 687 at
       ff_hot (lead/signoff_1_sar_adc), held by the project row latch_margin (at least 100
       mV).
   * - R3
     - With the outputs reset to vdd the loads are off when the amplifier phase begins, and with
       25 uA of tail the decision took 3.3 to 4 ns at ss_cold.
     - high
     - Reset near the loads' diode voltage or give about 50 uA of tail at ss_cold, and cut the tail
       after the decision. Comparator budget 25 uW.
     - The loads conduct from the start because reset only equalizes the two sides and the
       diode-connected loads hold them near their threshold. The tail is cut once the
       outputs differ. comparator_decision prints load_current_ua when amplify falls, 15.7
       at tt, 2.45 at ss_cold and 34.7 at ff_hot (lead/signoff_1_sar_adc), with decision
       times as in R1. At ss_cold the cores are still slewing when amplify falls, and the
       loads take over once the cross-coupled gates follow them.
   * - R4
     - With both dummies at vss the thresholds fall on the code centres used as test inputs, so
       every test conversion ends in a comparison at 0 V.
     - medium
     - The N dummy goes to vref and the P dummy to vss (cdac port bd).
     - ``make shifted-inputs`` runs adc_codes at tt, ss_cold and ff_hot with every input
       moved by -0.25 and +0.25 LSB from its code centre. Every code of the six runs is
       exact (lead/shifted_schematic, comparator schematic). On the first cut the input at
       code 1002 converted low, which V3 found and mended.
   * - R5
     - A comparator that fired during tracking and was reset when the top plates opened put the
       gate charge of its decided input device on one top plate, 2 to 4 LSB.
     - high
     - phase_gen holds the comparator in reset while sample is high.
     - phase_gen holds reset_b low while sample is high (project row reset_while_sampling,
       0.37 mV at most, lead/signoff_1_sar_adc). ``make threshold-step`` runs adc_codes at
       tt on the extracted comparator with M1's delvto raised by 2 mV on all twelve fingers.
       The slow-ramp sensitivity of M1 (1.004, layout/v9_extracted_tt) gives 2.01 mV at the
       comparator, or 1.11 LSB at the input with the attenuation of 0.927. With every input
       moved by 0.10 LSB from its code centre all eight codes fell by 1, at 0.25 LSB five of
       them did, and at 0.40 and 0.75 LSB none fell below the unshifted centre code
       (lead/threshold_step_0.1, threshold_step_0.25, threshold_step). The step therefore
       moves the thresholds by 0.75 to 0.9 LSB for five codes and 0.6 to 0.75 LSB for the
       other three, about 0.3 LSB short of the prediction, and the match within 0.25 LSB is
       not shown. The nominal offset (-0.08 mV, 0.04 LSB) does not account for it, and the
       cause is not found. The miss stays in signoff/pending.
   * - R6
     - tail_gate was switched from an undecoupled vtail, which drooped by 10 to 19% at each rising
       edge and recovered in 1 to 7 ns.
     - high
     - vtail decoupled by at least 50 times the tail gate, and the bias cell in every comparator
       bench.
     - bias decouples vtail with 10 pF of cap_cmim, about 59 times the 20 um2 tail gate
       (about 170 fF, estimated from the gate area). comparator_decision includes bias and
       prints vtail_droop_pct, 0.42 at tt, 0.21 at ss_cold and 0.74 at ff_hot
       (lead/signoff_1_sar_adc), held by the project row vtail_droop (at most 2%).
   * - R7
     - An NMOS top-plate switch passing vcm is in subthreshold at ss_cold, so after a large step
       the top plate does not return to vcm in 57 ns.
     - high
     - Transmission-gate top-plate switch, and the whole tracking loop at most 7.5 ns at ss_cold.
     - cdac_tracking, with both bootstraps and arrays, the bias cell and a full-scale step
       through 100 ohm, gives track_error_lsb 0.0030 at tt and 0.0067 at ff_hot
       (lead/signoff_1_sar_adc) and 0.129 at ss_cold (lead/ss_cold_rerun), held by the
       project row tracking_error (at most 0.25 LSB). adc_codes alternates its inputs
       between the ends of the range.
   * - R8
     - The bootstrapped sampling NMOS with its bulk on the substrate sees up to 2.32 V gate to bulk
       at ff_hot, against the lv limit of 1.6 V.
     - high
     - Sampling switches and the boosted NMOS in the kit's isolated p-well, tied to vin while
       tracking and to vss while holding.
     - bootstrap_soa runs with the kit's safe-operating-area check and counts the lines that
       say a limit was exceeded: none at tt, ss_cold or ff_hot. The largest forward bias of
       an isolated p-well junction is 246, 224 and 251 mV (lead/signoff_1_sar_adc, project
       rows bootstrap_soa and well_forward_bias). At the crossing ff, 1.32 V, -40 C the
       bench prints two lines for the top-plate hold switch (see V12).
   * - R9
     - The logic was budgeted at 40 uW, but 26 flip-flops at 70 MHz take about 60 uW, and the
       total came to 160 to 185 uW against a 120 uW budget.
     - medium
     - Clock-gated data register, comparator held in reset while sampling, budget raised to 150 uW
       within the 200 uW limit.
     - adc_codes at tt draws 123 uW from vdd and vref over the eight conversions, of which
       the logic takes 59.4 uW through its own supply probe (Vlogic in spice/sar_adc.spice)
       (lead/signoff_1_sar_adc). The comparator takes 35 uW at tt in comparator_decision,
       above its 25 uW share of the plan.
   * - R10
     - With the planned run times CI took about 130 CPU-minutes, 35 to 40 minutes with faults.
     - medium
     - Top level at most 5 minutes a corner with no forced small step, offset samples coarse then
       fine, model at most 10 minutes.
     - The landing of the first cut took 1481 s for one whole run of .ci/run in a clean
       clone with an empty HOME on 8 cores (spec 1463 s, fault half_tail 12.5 s). The landing
       of the drawn comparator took 1791 s (ci1). This landing, with the model bench, the
       logic's testbenches and its flow, took 2521 s (ci4): for signoff/comparator.toml DRC
       8.3 s, LVS 0.9 s, extraction 0.9 s, spec 30.4 s and faults 27.2 s, and for
       signoff/sar_adc.toml spec 2049 s and faults 396 s (early_valid, half_tail and
       short_capacitor, the last running the model alone at tt), ending in SIGNOFF PASS. The
       model bench's transistor runs, 15 to 20 minutes a corner beside the three adc_codes
       runs, set the length, so the 30-minute aim is missed by about 12 minutes (V11). The
       landing with the decision bench on floating top plates took 3072 s (commit a62750f):
       comparator spec 212 s and faults 123 s, sar_adc spec 2177 s and faults 524 s, ending in
       SIGNOFF OPEN with decision_time and half_tail pending, so the aim is missed by about 21
       minutes. The report gives no seconds for a single bench, so those were not read.
   * - R11
     - A late comparator was said to leave the previous decision in the latch, but both outputs
       sit below the NAND threshold during amplification, so the latch reads q = qb = 1.
     - low
     - The model uses the latch's real rule, so a late decision keeps the bit.
     - The model's comparator drops both outputs as the amplifier phase starts and releases the
       loser only when its decision time has passed, and its SR latch reads q = qb = 1 from two
       low inputs. logic_sim's late run (benches/logic_sim.sv, a slowed decision law in
       tests/cases/logic_late_parameters.txt) puts inputs within 0.228 LSB of trial levels, where
       decisions come after the falling edge, and checks every code and every late decision
       against its own reference: 250 decisions read late, no failure (logic/2, 5.6 s). With the
       block figures at tt a decision is late only below about 0.4 uV at the comparator, so the
       model's own records hardly meet the rule (logic notes).
   * - R12
     - The plan did not say which latch output keeps the bit, nor that the diode switches must pass
       levels near vdd.
     - low
     - A decision of 1 keeps the bit (input above the trial level). Switch types are checked by the
       benches.
     - adc_codes at tt converts the eight test inputs with the decision polarity of the top level
       (top_n into the comparator's inp, decision from the latch output set by outn); see R4 for
       the codes. The diode switches are transmission gates.
   * - S1
     - Reset had no defined state. With sample high in reset the boost capacitors were never
       charged, and with sample low the first conversion used a charge that was never sampled.
       Either way the first code after reset was marked valid and wrong.
     - high
     - Reset holds sample low, so the boost capacitors charge. The first falling edge after reset
       starts a full tracking phase that raises no valid, and valid is high for one clock cycle
       after each complete conversion.
     - sar_logic resets to sample low with no valid, and adc_codes takes the first conversion
       after reset as its first code (code 21 at tt, exact).

Review of the first cut
-----------------------

The first cut, as landed, was read again as a design: its netlists, the logs of a clean-clone CI
run and scratch runs of the top level at tt, ss_cold and ff_hot. Each finding below came with its
failing case. Unless a row says otherwise, the runs named lie under /work/runs on the design
machine and are not part of the repository, and the figures are of the schematic with 3 fF of
estimated wire on each core node of the comparator.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The amplifier phase gained 0.92 (tt), 0.97 (ss_cold) and 0.84 (ff_hot), so the loads'
       offset (M7's threshold sensitivity -0.93) and noise reached the input undivided.
     - high
     - Loads at about a third of the pair's gm/ID (M7/M8 6u/0.35u against a 48u/0.42u pair), the
       tail switched below a forty-finger M11, and the phase long enough for the gain to build.
     - comparator_noise prints amp_gain from a transient at the end of the amplifier phase,
       held by the project row amp_gain (at least 3): 4.93, 6.22 and 3.74 on the schematic
       (comparator/final_sinkfix), 4.31, 3.51 and 3.90 on the extracted comparator
       (lead/signoff_1_sar_adc). offset_sensitivity at tt now gives the loads 0.61 mV of a
       predicted 1.54 mV (comparator/sensitivity_tt, schematic) and 0.51 mV of 1.37 mV
       extracted (layout/v9_extracted_tt).
   * - V2
     - The comparator's noise estimate (0.72, 1.31 and 0.76 mV) was above the 0.85 mV that 56 dB
       leaves it, and the static .noise figure ignored that the amplifier phase at ss_cold was
       shorter than its own time constant.
     - high
     - comparator_noise scales the static figure by the one-pole variance factor of the phase's
       measured length and fitted time constant, and prints both. The gain of V1 divides the
       loads' noise.
     - vn_mv_rms 0.34, 0.30 and 0.39 mV on the schematic (phase factors 1.10, 1.06 and 1.11,
       comparator/final_sinkfix) and 0.28, 0.25 and 0.32 mV extracted
       (lead/signoff_1_sar_adc), held by the project row noise_budget (at most 0.85 mV).
       tests/test_comparator_noise.py checks the weighting. The model draws this noise for
       every decision, and its SNDR at the worst corner is 59.5 dB at ss_cold (lead/model_2),
       with the sampler repaired under M1.
   * - V3
     - Code 1002 converted as 1000 at tt, because the down drivers turned on about 100 ps before
       the up drivers and the P top plate dipped to -0.41 V.
     - high
     - Every down driver is enabled after the up drivers, and the up drivers of bits 9 to 5 are
       four times stronger than the downs (see the cdac notes).
     - cdac_tracking prints the charge drawn from vcm before the first evaluation (project row
       msb_trial_charge, at most 0.1 LSB) and checks in sampling_order that every down follows
       the ups. adc_codes converts all eight codes exactly at tt, also with the inputs moved by
       0.25 LSB either way (lead/shifted_schematic). With the old driver order a scratch run gave
       0.52 LSB and a top plate at -0.356 V.
   * - V4
     - The top plates floated in reset, and the first sample pulled vcm to 0.45, 0.37 and 0.61 V
       for the first conversions.
     - medium
     - Hold switches tie both top plates to vcm while rst_n is low (cdac port rst_n).
     - frontend_reset prints vcm at the first evaluation after reset against its operating
       point, project row first_vcm (at most 10 mV). Without the hold switches the same bench
       found no operating point at tt and gave 122 mV at ss_cold and 13.7 mV at ff_hot.
   * - V5
     - adc_codes stopped with timestep too small for inputs moved by +0.25 LSB (trapezoidal, tt).
     - medium
     - The circuit, not the deck. On the first cut every stop fell 1.7 to 2.2 ns after a rising
       clock edge, and of sixteen solver settings tried only gear at reltol=1e-4, and gear at
       reltol=1e-3 with trtol=2, completed the case (see the sar_adc notes). With the V3 and V4
       repairs and the old comparator, CI's trapezoidal setting completes it (lead/isolate_oldcomp,
       1208 s), so this breakdown came from the top plate dipping below ground, not from the
       comparator. Without its 100 ps step, trapezoidal still stops on the repaired circuits
       (V11), so the deck keeps the bounded step.
     - ``make shifted-inputs`` at tt, ss_cold and ff_hot, inputs moved by -0.25 and +0.25 LSB:
       every code exact in all six runs (lead/shifted_schematic, comparator schematic, before
       the layout key was added).
   * - V6
     - Offset sigma 1.89 mV from 30 samples against 2 mV, and 2.79 ns at ss_cold before drawing.
     - medium
     - The resized comparator of V1.
     - comparator_offset, 30 samples at tt: 1.56 mV on the schematic (comparator/offset_tt)
       and 1.29 mV extracted (lead/signoff_1_sar_adc). ``make offset-corners`` on the
       schematic: 1.47 mV at ss_cold and 1.39 mV at ff_hot (comparator/offset_corners).
       Decision time at ss_cold 2.47 ns on the schematic with estimated wire
       (comparator/final_sinkfix) and 2.95 ns extracted (lead/signoff_1_sar_adc), 0.05 ns
       inside the row after eight layout attempts (layout notes).
   * - V7
     - bias_levels and sr_latch_function ran under no row.
     - low
     - Project rows vcm_level, vtail_level, latch_delay, latch_hold and latch_both_low.
     - signoff run at the three corners, and at the five crossings (lead/crossings).
   * - V8
     - R5's threshold step resolved the code shift to 0.5 LSB only.
     - low
     - ``make threshold-step`` steps M1's threshold by 2 mV with the inputs moved by 0.40 and
       0.75 LSB, which brackets the predicted shift within 0.25 LSB.
     - Inputs moved by 0.10, 0.25, 0.40 and 0.75 LSB with M1 stepped by 2 mV (see R5). The
       shift is 0.6 to 0.9 LSB against 1.11 LSB predicted, so the slow-ramp offset and the
       in-converter threshold differ by about 0.3 LSB for this step. Listed in
       signoff/pending.
   * - V9
     - Benches that find comparator devices by name stop on the extracted netlist.
     - high
     - measure/comparator_devices.py finds every device by its nets in the netlist being
       simulated and steps or sums every finger together. The layout labels the nets it needs.
     - With the comparator's layout key in signoff/sar_adc.toml, comparator_decision,
       comparator_noise, comparator_offset, offset_sensitivity and adc_codes ran on the
       extracted comparator without an ngspice error (lead/signoff_1_sar_adc;
       offset_sensitivity ran past its 15 minutes there on a loaded machine and now has 30).
       offset_sensitivity stepped all twelve fingers of M1 together
       (layout/v9_extracted_tt), and the threshold step did the same inside adc_codes
       (lead/threshold_step). tests/test_comparator_devices.py checks the finder on an
       extracted netlist.
   * - V10
     - half_tail patched the schematic only.
     - high
     - The patch plants ten fingers for M11 in the schematic and in the layout script alike, with
       ``make netlists layout`` as its build.
     - signoff's faults check: half_tail fails decision_time on the extracted core at every
       corner, 4.69 to 6.79 ns (layout/signoff_3), and is caught by `signoff run
       signoff/sar_adc.toml` (lead/signoff_1_sar_adc, faults passed).
   * - V11
     - CI took 1476 s with adc_codes at 13 to 15 minutes a corner.
     - medium
     - None that reaches the plan's 5 minutes. Solver options leave the per-point device load,
       which takes about 85% of the run, as it is (attempts and seconds in the sar_adc notes).
     - Trapezoidal integration at reltol=1e-3 without the forced step, on the repaired
       circuits with the extracted comparator, stopped with timestep too small at 625 ns
       (tt), 224 ns (ss_cold) and 9 ns (ff_hot) (lead/probe_trap), so CI keeps its 100 ps
       step. The fault on a model figure runs the model alone at tt (short_capacitor, caught
       with DNL 0.88 LSB in ci4), so it adds no transistor run. The seconds of each check are
       under R10.
   * - V12
     - The crossings with opposite passives need corners outside the locked set.
     - low
     - corners/crossings.toml includes signoff/sar_adc.toml and adds five crossing corners,
       run by ``make crossings``.
     - lead/crossings: every row met except decision_time at ss_hot_low (4.26 ns) and two
       safe-operating-area lines at ff_cold_high, both listed in signoff/pending (sar_adc notes).

Found while building the model
------------------------------

The block runs of the model bench and the model's first records showed three more faults.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - At ss_cold the held value of a full-scale 2.49 MHz sine had a third harmonic of -48.9
       dBc, against the -70 dBc that 56 dB leaves distortion. The top-plate NMOS, its source at
       vcm and 0.58 V on its gate, carried the tracking current 60 to 80 mV away from vcm and not
       in proportion to it. The model bench gave SNDR 53.8 dB there.
     - high
     - Each array holds half of a 3 um switch between the two top plates while sampling, whose
       ends move in opposite directions, so it takes the differential current linearly. The
       gate of the top-plate switches is kicked above vdd while tracking, and Mtop_n is 8 um.
       cdac gains the port peer, the other array's top plate.
     - model_parameters gives -76.6, -68.9 and -84.4 dBc at tt, ss_cold and ff_hot
       (sampler/e4_params_*), and every cdac and bootstrap row holds at the three corners
       (sampler/e4_*, cdac notes). A wider switch leaked too much at ff_hot, the shorting
       switch alone too, and the kick alone reached -68 dBc at best. The kicked gate reaches
       1.643 V at ff, 1.32 V, -40 C, above the 1.6 V rating, which stands in signoff/pending
       under crossings.
   * - M2
     - The first model took the sampler as a static cubic fitted to the Nyquist sine. At
       ss_cold that moved DC inputs by 2 to 3 LSB (agreement 3 LSB) and gave INL 1.97 LSB,
       while the transistors convert DC exactly (lead/model_1).
     - medium
     - The sampler's error is a polynomial in the first and second derivatives of the input at
       the sampling instant, because the switches carry C dv/dt, so it vanishes at DC and keeps
       the part in phase with the sine.
     - tests/test_model_parameters.py recovers known terms from a synthetic sine. The model
       bench's agreement and INL at every corner are under Results of the README (lead/model_2).
   * - M3
     - With 80 hits a code the worst DNL of one mismatch draw at tt read 0.48, 0.36 and 0.34 LSB
       for three noise seeds, because the comparator's noise spreads the transitions and the
       histogram's count noise adds to the worst code.
     - low
     - The model bench's ramp takes 200 hits a code, and make model-long takes 512.
     - Scratch runs of the model with the parameters of lead/model_1 at tt, noise seeds 1 to 3.
   * - D1
     - Floating top plates and the logic's load on decision: 3.48 ns at ss_cold.
     - high
     - Twisted inputs, tail_enable off the pair channel, nand2_2 latch, 12 um M12.
     - comparator_decision: 2.68, 3.07 and 2.59 ns (commit d2e07ed); ss_cold pending.
   * - D2
     - Codes converted before vcm settles after power-up are marked valid; no vref source
       limit was given.
     - medium
     - Datasheet: rst_n low 30 us after power-up, vref behind at most 5 ohm.
     - Kit-model arithmetic: vcm time constant 6.7 us at ss_cold.
