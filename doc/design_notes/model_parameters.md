# Model parameters

The real-number model takes its block figures from `measure/model_parameters.py`, the command bench model_parameters. At one corner it simulates the blocks through the header and netlist that signoff gives, so the comparator is its extracted netlist, and writes `model_parameters.txt` in the run folder with one `name value` line per parameter in SI units. It prints the same values as figures in ns, fF and mV. The model bench can call `measure_all(folder)`, which returns them as a dictionary, or read the file with `read_parameters(path)`. `python3 measure/model_parameters.py --read` measures a finished run folder again without simulating.

    signoff sim signoff/sar_adc.toml model_parameters --corner tt --out /work/runs/params/<run>/

The P and N arrays are the same cdac cell, so one set of capacitor values serves both.

## Runs

Each run has its own folder, with at most three ngspice processes at a time, one thread each.

| Folder | Circuit and stimulus | Parameters |
|---|---|---|
| offset, offset/close | benches/comparator_offset.sp through offset_sensitivity's deck, coarse, fine and close ramps | comparator_threshold_v |
| decision | benches/comparator_decision.sp after one sample, with its floating top plates replaced by inputs driven through 100 ohm at the threshold plus and minus 1, 0.3 and 0.1 mV, the sign changing every cycle | decision_t1mv_s, decision_tau_s, reset_delay_s, release_delay_s |
| noise | benches/comparator_noise.sp, measured as measure/comparator_noise.py does | comparator_noise_v |
| capacitance | one cap_cmim of each geometry in the array, its admittance at 1 MHz | unit_cap_f, cap_* |
| settle | both bootstraps and cdacs, bias, phase_gen, comparator and sr_latch wired as in the converter, the clock held low so the comparator stays in reset. A DC input of -0.5 V is sampled, then each trial bit is set alone for 5 ns and cleared. | settle_*, top_parasitic_f, sequence_s |
| sampler_0, sampler_1 | the same circuit with a 2.49 MHz sine at -0.5 dBFS, sixteen phases between the two runs | sampler_* |

The units of each capacitor are found from its bit input, through the driver gates and drivers, to the capacitor between that bottom plate and top, so no instance name is used. Copies by m= are counted, and a capacitor split into several instances is summed.

## Conventions

The threshold is the comparator's own v(inp) - v(inn) above which it takes inp as the higher input. In the converter inp is top_n, so a decision of 1 needs v(top_n) - v(top_p) above the threshold.

In the decision-time law the input v is measured from that threshold. Above about 1 mV the amplifier phase and the output sense set a floor, and the law bends (in run try2 at tt, 10 mV took 1.78 ns and a fit over 0.1 to 10 mV missed by 0.24 ns). Only small inputs come near the end of the half cycle, so the fit takes 0.1 to 1 mV. decision_fit_error_ns is the largest residual, mostly the difference between the two signs.

Settling is fitted on the differential top plate while a bit rises on the P array and falls on the N array, so one up and one down driver act, as in every trial. tau and delay come from the last times at which the remaining error passes 60% and 2% of the step. For bits 3 to 0 the kick of the driver gates overshoots the step, and this counts as settling time.

The top-plate parasitic comes from the MSB step in the settle run, which swings each top plate 0.23 V either side of vcm with the comparator in reset (step = 2 vref cap_9 / (total + parasitic), P and N together). sequence_s is measured as in cdac_tracking, from sample falling to the later down_enable_b of the two arrays.

For the sampler, each sample tracks for four clock cycles after the drivers held the code of the input one conversion (200 ns) earlier, as the last trial of the converter leaves them. After sampling the drivers take the code nearest the input, and the top plates are read 9 to 10 ns later. The held value is that code's level less the top-plate difference divided by the attenuation. Between samples, while the switches are open, the sine jumps to its next phase, so sixteen phases fit in 1.1 us of simulation. The held value lags the input by the tracking time constant, so the fit of vs = offset + gain (v + a2 v^2 + a3 v^3) also finds that lag (sampler_delay_ns, negative for a lag). sampler_hd3_dbc follows from a3, and sampler_harmonic2_dbc and sampler_harmonic3_dbc come from a fit of the held values to the first three harmonics of the sine's phase, which also sees distortion out of phase with the input.

## Results

Schematic of every block but the comparator, which is extracted. Run folders are under /work/runs/params/.

These are the values of the first script, with the first cdac and the static sampler fit. The
model bench prints the current ones (the clean-clone CI run of commit a62750f gave decision_t1mv
2.58, 2.90 and 2.51 ns and decision_tau 0.51, 0.46 and 0.48 ns at tt, ss_cold and ff_hot).

The decision runs drive their inputs, because the law is taken around the threshold of the
offset bench, whose inputs are driven too. With the top plates floating, the runs at ss_cold and
ff_hot read decisions of the wrong sign at 0.05 to 0.07 mV from that threshold (commit d2e07ed),
since the floating threshold sits a few tens of microvolts away.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| comparator_threshold (mV) | -0.050 | -0.026 | -0.033 |
| comparator_noise (mV rms) | 0.283 | 0.255 | 0.325 |
| decision_t1mv (ns) | 2.308 | 2.930 | 2.292 |
| decision_tau (ns) | 0.576 | 0.390 | 0.534 |
| decision_fit_error (ns) | 0.104 | 0.045 | 0.018 |
| reset_delay (ns) | 0.220 | 0.339 | 0.157 |
| release_delay (ns) | 0.174 | 0.263 | 0.129 |
| unit_cap (fF) | 2.168 | 2.366 | 1.970 |
| cap_9 (fF) | 1109.9 | 1211.2 | 1008.6 |
| top_parasitic (fF) | 113.2 | 112.8 | 113.8 |
| attenuation | 0.9515 | 0.9555 | 0.9466 |
| settle_tau 9, 8, 7, 6, 5 (ns) | 0.079, 0.195, 0.239, 0.239, 0.210 | 0.145, 0.343, 0.436, 0.472, 0.401 | 0.058, 0.137, 0.168, 0.162, 0.139 |
| settle_tau 4, 3, 2, 1, 0 (ns) | 0.495, 0.161, 0.142, 0.074, 0.034 | 0.646, 0.330, 0.232, 0.090, 0.043 | 0.325, 0.198, 0.118, 0.060, 0.032 |
| settle_delay 9, 8, 7, 6, 5 (ns) | 0.114, 0.056, 0.063, 0.057, 0.052 | 0.158, 0.079, 0.117, 0.096, 0.112 | 0.082, 0.034, 0.028, 0.020, 0.022 |
| settle_delay 4, 3, 2, 1, 0 (ns) | -0.132, -0.002, 0.112, 0.147, 0.163 | -0.049, -0.039, -0.012, 0.230, 0.233 | -0.090, -0.047, 0.076, 0.114, 0.133 |
| sequence (ns) | 0.933 | 1.324 | 0.747 |
| sampler_gain | 1.0007 | 0.9877 | 1.0004 |
| sampler_offset (mV) | 0.403 | 0.664 | 0.285 |
| sampler_a2 (1/V) | -5.0e-4 | -8.1e-4 | -3.5e-4 |
| sampler_a3 (1/V²) | -1.02e-3 | 8.45e-3 | -6.0e-4 |
| sampler_hd3 from a3 (dBc) | -72.9 | -54.5 | -77.4 |
| sampler_harmonic2, harmonic3 (dBc) | -68.6, -72.1 | -64.6, -48.9 | -71.9, -76.4 |
| sampler_delay (ns) | -1.04 | -6.68 | -0.76 |
| sampler_fit_error (mV) | 0.58 | 3.39 | 0.39 |
| wall time (s) | 122 | 131 | 113 |

Every capacitor holds its nominal count of units (512 down to 1, and 1 for the dummy) of 1.15 x 1.15 um (1.3225 um²), so cap_i is units times unit_cap_f. The runs are tt_2, ss_cold_3 and ff_hot_2, from the committed script. tt_2 and ff_hot_2 ran at the same time, six ngspice processes on the machine, and ss_cold_3 ran alone. Earlier runs of the same corners (tt_1, ss_cold_1, ss_cold_2, ff_hot_1) wrote identical parameter files.

Bit 4 settles most slowly at every corner (0.65 ns at ss_cold), because its up driver (0.2 um) is not scaled with its 16 units as those of bits 9 to 5 are. By the next rising edge, 7.1 ns after the trial, its error is below 1e-3 LSB, so this costs nothing at 70 MHz.

## Sampler distortion at ss_cold

At ss_cold the held value of the 2.49 MHz sine departs from the fitted cubic by up to 3.4 mV (1.7 LSB), and its third harmonic is -48.9 dBc, of which the cubic term captures -54.5 dBc. At tt and ff_hot the harmonics stay below -68 dBc. A model built on these parameters will lose SNDR at ss_cold, and the harmonics alone would cap it near 49 dB against the 56 dB row.

The error comes with the input's rate. A copy of sampler_0 from an earlier ten-phase version of the script, at ss_cold with the sine at 0.249 MHz (/work/runs/params/probe_ss_cold/slow, five phases), held every value within 0.15 mV of a straight line after its 5.8 ns lag. In the 2.49 MHz run of that version (/work/runs/params/try3_ss_cold) the top plates carried the tracking current 60 to 80 mV away from vcm at the end of tracking, while vcm itself stayed within 5 mV of 0.5 V at the sampling instants (/work/runs/params/probe_ss_cold/vcm). At ss_cold the top-plate NMOS has only about 0.58 V of gate drive at 1.08 V, so its resistance depends on the signal. The tracking time constant of 6.7 ns meets the 7.5 ns budget, which was set for settling, not for distortion near Nyquist. The cause has not been confirmed by a changed circuit, and nothing in cdac was changed here.

Since then the sampler runs take one warm-up sample that is not read, because the first sample
after the operating point finds its bootstrap capacitor charged straight from vdd and was held
about 1.4 mV off. The cdac now joins the two top plates while sampling and kicks the gate of its
top-plate switches above vdd, which brings the third harmonic at ss_cold to -68.9 dBc (cdac notes,
run sampler/e4_params_ss_cold). The model no longer takes the static cubic above. Its sampler error
is a polynomial in the first and second derivatives of the input at the sampling instant
(sampler_r1_v to sampler_c1r2_v, with sampler_level_v and sampler_rate_v_per_s as scales), fitted
to the same held values, so it vanishes for a DC input as the transistor codes do, and it keeps the
part of the error in phase with the sine. With the static cubic, the model bench at ss_cold gave
INL 1.97 LSB and codes 2 to 3 LSB away from the transistors' (run lead/model_1).
