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

Fix: adc_codes runs with gear integration at reltol=1e-3 and a maximum step of 100 ps
(`tran 1n 1632n 0 100p`). The bounded step keeps every decision edge resolved, and the looser
reltol more than pays for it. Trapezoidal integration with the same step passed the centred inputs
but stopped at 537 ns with the inputs moved by +0.25 LSB, so gear was kept.

Run: scratch copies of the adc_codes deck at tt, single thread, on a loaded machine. gear at
reltol=1e-4 had reached 550 ns after 8 minutes, trapezoidal at reltol=1e-3 and 100 ps finished the
centred inputs in 889 s, and gear at reltol=1e-3 and 100 ps finished the +0.25 LSB inputs in
824 s, where trapezoidal had stopped.
