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
       0.1 vdd. The input sign alternates every cycle so the latch flips, and the worse polarity
       after ten cycles is printed.
     - comparator_decision measures this way and gives a finite value at every corner (2.47 ns at
       tt, 2.79 ns at ss_cold, 2.29 ns at ff_hot). tests/test_comparator_decision.py checks the
       measure on synthetic waveforms, one of which never falls and must fail.
   * - R2
     - At ff_hot the regenerated low level of the comparator sat only 0.06 to 0.12 V below the
       NAND latch threshold (0.69 V).
     - high
     - vcm near 0.5 V, and an output buffer inside the comparator where the margin is short.
     - The comparator buffers each output with a skewed inverter and a NAND, so the outputs swing
       rail to rail. comparator_decision prints latch_margin_mv, 612 at tt, 546 at ss_cold and
       689 at ff_hot, held by the project row latch_margin (at least 100 mV).
   * - R3
     - With the outputs reset to vdd the loads are off when the amplifier phase begins, and with
       25 uA of tail the decision took 3.3 to 4 ns at ss_cold.
     - high
     - Reset near the loads' diode voltage or give about 50 uA of tail at ss_cold, and cut the tail
       after the decision. Comparator budget 25 uW.
     - The loads conduct from the start because reset only equalizes the two sides and the
       diode-connected loads hold them near their threshold. The tail is cut by an XNOR of the
       outputs once they differ. comparator_decision prints load_current_ua when amplify falls,
       45.4 at tt, 17.9 at ss_cold and 61.8 at ff_hot, with decision times as in R1.
   * - R4
     - With both dummies at vss the thresholds fall on the code centres used as test inputs, so
       every test conversion ends in a comparison at 0 V.
     - medium
     - The N dummy goes to vref and the P dummy to vss (cdac port bd).
     - ``make shifted-inputs`` runs adc_codes at tt with every input moved by -0.25 and +0.25 LSB
       from its code centre. Seven of the eight codes came out ideal both ways. The input at code
       1002 gave 1000 and 1001, as it gives 1000 when centred, so the thresholds near the top of
       the range sit about 1 LSB high (a design note records it). These two runs used gear
       integration. With the trapezoidal setting that CI now uses, the +0.25 LSB run stops with
       timestep too small at 537 ns, a miss that stays listed in signoff/pending.
   * - R5
     - A comparator that fired during tracking and was reset when the top plates opened put the
       gate charge of its decided input device on one top plate, 2 to 4 LSB.
     - high
     - phase_gen holds the comparator in reset while sample is high.
     - phase_gen holds reset_b low while sample is high (project row reset_while_sampling,
       0.28 mV at most). ``make threshold-step`` runs adc_codes at tt with M1's delvto raised by
       2 mV by `alter`. Every one of the eight codes moved by exactly -1 against the run without
       the step, with gear and with trapezoidal integration alike. The slow-ramp sensitivity of M1 (0.996 from offset_sensitivity) gives 1.99 mV
       at the comparator, 2.15 mV or 1.10 LSB at the input with the attenuation of 0.927, which
       predicts a shift of -1 at the code centres. Code-centre inputs resolve the shift only to
       0.5 LSB, so the match within 0.25 LSB is not shown yet. The target exits 1 because the
       shifted codes miss codes_typical, as they should.
   * - R6
     - tail_gate was switched from an undecoupled vtail, which drooped by 10 to 19% at each rising
       edge and recovered in 1 to 7 ns.
     - high
     - vtail decoupled by at least 50 times the tail gate, and the bias cell in every comparator
       bench.
     - bias decouples vtail with 10 pF of cap_cmim, about 59 times the 20 um2 tail gate
       (about 170 fF, estimated from the gate area). comparator_decision includes bias and prints vtail_droop_pct, 0.66 at tt, 0.56 at
       ss_cold and 0.79 at ff_hot, held by the project row vtail_droop (at most 2%).
   * - R7
     - An NMOS top-plate switch passing vcm is in subthreshold at ss_cold, so after a large step
       the top plate does not return to vcm in 57 ns.
     - high
     - Transmission-gate top-plate switch, and the whole tracking loop at most 7.5 ns at ss_cold.
     - cdac_tracking, with both bootstraps and arrays, the bias cell and a full-scale step through
       100 ohm, gives track_error_lsb 0.0034 at tt, 0.129 at ss_cold and 0.0080 at ff_hot, held by
       the project row tracking_error (at most 0.25 LSB). adc_codes alternates its inputs between
       the ends of the range.
   * - R8
     - The bootstrapped sampling NMOS with its bulk on the substrate sees up to 2.32 V gate to bulk
       at ff_hot, against the lv limit of 1.6 V.
     - high
     - Sampling switches and the boosted NMOS in the kit's isolated p-well, tied to vin while
       tracking and to vss while holding.
     - bootstrap_soa runs with the kit's safe-operating-area check and counts the lines that say a
       limit was exceeded: none at tt, ss_cold or ff_hot. The largest forward bias of an isolated
       p-well junction is 230, 223 and 252 mV (project rows bootstrap_soa and well_forward_bias).
   * - R9
     - The logic was budgeted at 40 uW, but 26 flip-flops at 70 MHz take about 60 uW, and the
       total came to 160 to 185 uW against a 120 uW budget.
     - medium
     - Clock-gated data register, comparator held in reset while sampling, budget raised to 150 uW
       within the 200 uW limit.
     - adc_codes at tt draws 114 uW from vdd and vref over the eight conversions, of which the
       logic takes 59.1 uW through its own supply probe (Vlogic in spice/sar_adc.spice) and vref
       20.9 uW.
   * - R10
     - With the planned run times CI took about 130 CPU-minutes, 35 to 40 minutes with faults.
     - medium
     - Top level at most 5 minutes a corner with no forced small step, offset samples coarse then
       fine, model at most 10 minutes.
     - One whole run of .ci/run in a clean clone with an empty HOME, on 8 cores, took 1481 s. In
       build/signoff/sar_adc/report.json the spec check took 1463 s and the fault half_tail 12.5 s.
       The three adc_codes runs, about 15 minutes each on one thread, set the length. The report
       gives no seconds for a single bench, so those were not read.
   * - R11
     - A late comparator was said to leave the previous decision in the latch, but both outputs
       sit below the NAND threshold during amplification, so the latch reads q = qb = 1.
     - low
     - The model uses the latch's real rule, so a late decision keeps the bit.
     - Not covered yet. The rule belongs to the real-number model and its logic bench, which are
       not built and stand in signoff/pending.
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
