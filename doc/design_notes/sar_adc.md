# sar_adc design notes

## No operating point for the whole converter

Cause: while rst_n is low, sample is low and the top plates of both arrays and the boost nodes of
both bootstraps connect to nothing but capacitors, so the DC matrix is singular. ngspice reported
"Transient op failed, timestep too small" after gmin and source stepping.

Fix: adc_codes sets `rshunt=1e12`, which gives every node 1 pA/V to ground. That is below the
top-plate leakage of the switches at tt.

Run: a scratch copy of adc_codes at tt, 430 ns, before and after. The operating point failed before
and was found after.

## Top-level run too slow for CI

Cause: about 1,750 PSP transistors, of which 1,340 are the synthesised logic, evaluated at every
timepoint. With the configuration's reltol=1e-4 and gear integration, 80% of the timepoints fall
within 2.5 ns of a clock edge (median step 20 ps), and adc_codes at tt had not finished after
20 minutes.

With reltol=1e-3 the run stops with "timestep too small" 2 to 3 ns after a rising edge at tt. The
device named is the isolbox diode of the P bootstrap, but that diode is idle and reverse biased by
vdd. Newton breaks down when the comparator's decision drives the logic and nodes move by 0.8 to
1 V within one 160 to 220 ps step, and the isolbox junctions are merely the first devices that
flag the large trial swing of vdd. Replacing every isolbox by a capacitor in a scratch copy moved
the stop to 224 ns and named vdd instead.

Fix: adc_codes runs with trapezoidal integration at reltol=1e-3 and a maximum step of 100 ps
(`tran 1n 1632n 0 100p`). The bounded step keeps every decision edge resolved, and the looser
reltol more than pays for it. The setting is still fragile. Trapezoidal with the inputs moved by
+0.25 LSB stopped at 537 ns at tt, and gear with the same step ran that case but stopped at 909 ns
at ff_hot with the centred inputs. Trapezoidal completes the centred inputs at all three corners,
which is what CI runs, and the fragility stays listed in signoff/pending.

Run: adc_codes at tt, ss_cold and ff_hot, single thread each, on a loaded machine. gear at
reltol=1e-4 had reached 550 ns at tt after 8 minutes. Trapezoidal at reltol=1e-3 and 100 ps took
889 s at tt, 944 s at ss_cold and 867 s at ff_hot. gear at reltol=1e-3 and 100 ps finished the
+0.25 LSB inputs at tt in 824 s.

## Code 1002 converts low

Cause: not found yet. The input at code 1002 (vinp 0.977 V, vinn 0.023 V) comes out as 1000 at
tt and 1001 at ss_cold and ff_hot, always through the decision of bit 1, whose residue is +0.5 LSB. The
seven other codes are exact at every corner, and also with the inputs moved by 0.25 LSB either
way, so the thresholds near the top of the range sit about 1 LSB high.

Fix: none yet. codes_typical is met at its limit (2 LSB).

Run: adc_codes at tt, ss_cold and ff_hot in CI, and `make shifted-inputs` at tt.
