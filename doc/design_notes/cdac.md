# cdac design notes

Each side has 1025 unit capacitors of 1.15 x 1.15 um, sampled on their bottom plates through bootstrapped NMOS switches in the isolated well while a transmission gate holds the top plate at vcm. A 3 um NMOS in each array joins the two top plates while sampling, and the NMOS switches take a gate kicked above vdd. The schematic is typed out by cells/cdac_sch.py. After sampling, the drivers are enabled only once the bootstrap has released the gates and emptied the well, so that no bottom plate is pulled below a well still at vin.

While rst_n is low the sample switches are idle and sample stays low, so a small transmission gate (Mhold_n, Mhold_p) holds the top plate at vcm instead. The down drivers are enabled one gate after the ups (down_enable_b), so that no bottom plate is pulled down while the ups are still off.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | |
| vref | supply | level of a bottom plate whose bit is high |
| vin | input | sampled input of this side |
| gate | input | boosted gate of the sampling switches, from the bootstrap |
| well | inout | isolated p-well of the sampling switches, from the bootstrap |
| vcm | inout | top-plate level while sampling and in reset |
| sample | input | high while tracking |
| rst_n | input | low in reset, holds the top plate at vcm |
| top | inout | top plate, to the comparator input |
| peer | inout | the other array's top plate, through this array's half of the switch between them |
| b9 to b0 | input | trial bits, high drives the bottom plate to vref |
| bd | input | dummy unit, tied high on the N side and low on the P side |

rst_n was added after sample. Every instance in spice/sar_adc.spice and in the benches connects it to the converter's rst_n or to the bench's flip-flop reset. peer was added after top. The P array takes top_n there and the N array top_p, and bootstrap_soa, which has one array, ties it to vcm.

## Tracking too slow at ss_cold

With a 12 um NMOS in the top-plate switch the top plates settled with a time constant near 11 ns at ss_cold, where the switch has only 0.58 V of gate drive at vcm and the PMOS barely conducts. cdac_tracking at ss_cold gave track_error_lsb = 2.26. With a 24 um NMOS it gave 0.128, and leak_lsb at ff_hot stayed at 0.050. Once the benches took vcm from the bias cell and the comparator's own 20/1 um input device as load, ss_cold gave 0.200 again, and we doubled Minput in the bootstrap to 0.6 um so the well and the switches settle earlier in tracking (0.129 in a scratch run).

## Drivers enabled before the well was low

When the discharge of the well was moved behind a dlygate4sd3, the well reached 0.3 V after the drivers were enabled, and cdac_tracking at tt gave order_margin_ns = -0.052. With a dlygate4sd2 in the bootstrap instead, order_margin_ns is 0.119 at tt and 0.074 at ss_cold, with sequence_ns 0.80 and 1.16.

## Down drivers ahead of the up drivers

The down drivers shared enable_b with the turn-off of the ups, so at tt the NOR outputs crossed half vdd 110 to 160 ps before the NAND outputs. With a positive full-scale input the P MSB plate floats at vin until its up driver conducts, and every other down dragged it and the top plate below ground. The top-plate NMOS then conducted with its gate at 0 V and took charge from vcm. In a scratch copy of cdac_tracking at tt with that wiring the P top plate fell to -0.356 V and the trial charge was 0.52 LSB (/work/runs/frontend/scratch_old_tt). The down drivers now take down_enable_b = NAND(sample_b, enable), which falls one gate after enable rises and rises as soon as sample_b falls at the start of tracking. The row msb_trial_charge (at most 0.1 LSB) holds the charge drawn through the vcm pins between the emptied well and the first evaluation, for both full-scale inputs.

## Driver enable early at ss_cold

Taking the NOR gates off enable_b left that node with a single inverter to drive, and enable rose 120 to 180 ps earlier. cdac_tracking at ss_cold then gave order_margin_ns = -0.046, with enable 46 ps ahead of the well reaching 0.3 V (/work/runs/frontend/tracking_v1_ss_cold), against 0.074 before the change (/work/runs/frontend/head_ss_cold). The trim delay is now a dlygate4sd2 followed by a buf_1, which gives 0.105 ns of margin at ss_cold and keeps sequence_ns at 1.35 (tracking_v3).

## MSB plate dragged down by the other drivers

Even with the downs after the ups, the 6 um up driver could not hold the P MSB plate while eleven downs discharged the rest of the array. At ff_hot the trial charge was 0.087 LSB and the top plate dipped to -0.117 V, 0.15 V below its final level (/work/runs/frontend/tracking_v1, ff_hot). A shorter copy of that deck showed the MSB plate falling from 0.95 to 0.48 V (/work/runs/frontend/probe). With a negative full-scale input the N side shows the same effect the other way round, the ups of bits 8 to 0 holding against the MSB down (-0.103 V). The up drivers are now four times the downs from bit 9 to bit 5, and bits 9 and 8 get a nand2_2. The top plate no longer goes below its final level, and the trial charge is 0.030 LSB at ff_hot, most of it the ordinary leakage of the top-plate NMOS over the 6.5 ns.

## Top plates floating in reset

In reset sample is low, so the top plates were connected to nothing and drifted (0.33, 0.08 and 0.89 V at tt, ss_cold and ff_hot in adc_codes). The first sample then shared their charge with vcm, which recovers through its divider (285 kOhm on the 10 pF of Ccm at tt, from the kit's models) with a time constant near 2.9 us. Mhold_n and Mhold_p (1 um each) now hold the top plates at vcm while rst_n is low. The bench frontend_reset releases reset, tracks for four cycles and reads vcm at the first evaluation against its operating point. The row first_vcm allows 10 mV. In a scratch copy without Mhold_n and Mhold_p, frontend_reset found no operating point at tt and gave vcm_error_mv = 122 at ss_cold and 13.7 at ff_hot (/work/runs/frontend/scratch_nohold_reset).

## Bit input pushed above vdd

With the wider ups, bootstrap_soa at ff_hot printed 8 lines for the up NAND gates (/work/runs/frontend/soa_v2). The bench drives all twenty-two bit inputs from one flip-flop. The bit sat on input A, whose NMOS is next to the output, so when enable fell at the start of tracking and every up_b rose, the gate-drain capacitance kicked the shared bit net up to 1.596 V, against 1.582 V with the narrower ups (Vgb of the A device, limit 1.6 V, in a copy of the ff_hot deck in /work/runs/frontend/probe_soa). The Vds lines came from net1 between the two NMOS, left floating by enable. enable now takes input A and the bit input B, whose NMOS holds net1 at vss while the bit is high. With the inputs swapped the bit net rose only 85 mV above vdd and no line was printed (probe_soa/swap).

## Third harmonic of the sampler at ss_cold

model_parameters found the third harmonic of the held 2.49 MHz sine at -48.9 dBc at ss_cold, against -72 at tt and -76 at ff_hot, where the SNDR row needs about -70. At ss_cold the top-plate NMOS had its source at vcm and only 0.58 V on its gate, which left it near threshold. The top plates then carried the tracking current well away from vcm, and not in proportion to it. In /work/runs/params/ss_cold_3 the top difference at the sampling instant, divided by the cosine of the sine's phase, was 102 mV where the input moved slowly and 85 mV at its zero crossings, and there the plate above vcm moved 58 mV while the one below moved 26 mV.

The fix has two parts. A 3 um NMOS in each array (Mshort) joins the two top plates while sampling. Both of its ends move around vcm in opposite directions, so it takes the differential tracking current with far less bending than a switch to vcm. The gate of the NMOS switches (sample_buf) is charged to vdd at the start of tracking and then kicked above vdd through a 2 x 2 um cap_cmim, which makes them several times stronger at ss_cold and leaves them off as before once sampling ends. The switch to vcm is now 8 um, since it carries only the common mode, and the narrower switches keep the leakage at ff_hot within its row. The kick is limited by the SOA check, and the shorting switch by the leakage. At ss_cold the third harmonic is now -68.9 dBc, which meets the -68 dBc asked of the sampler but not the -70 dBc of the noise budget.

### How the attempts were run

The first attempts are scratch runs. Each is a copy of the ss_cold folder of ss_cold_3 with the cdac subcircuit edited in cells.spice. Its sampler and settle decks were rerun and the figures read with `model_parameters.py --read`. Leakage came from copies of the cdac_tracking deck at ff_hot (/work/runs/sampler/base_tracking, 128 s, leak_lsb 0.062). The last attempts (e1 to e4) are `signoff sim` runs of the worktree. Every folder is under /work/runs/sampler.

### The first sample was off

With an ideal 50 ohm switch in place of the transmission gate (diag_ideal_ss), the third harmonic was still -67.7 dBc. The two largest residuals came from the first sample of each run, 1.4 and 1.1 mV above the fitted sine. The first sample after the operating point finds the bootstrap capacitors charged straight from vdd (gate drive 0.97 V, against 0.94 V and less in the later samples), so it lags the input less. With one sample taken and not read ahead of each run, the ideal switch gave -72.7 dBc (diag_ideal_warm_ss). model_parameters.py now takes that warm-up sample. With the old cdac it gave -77.3 dBc at tt, -84.0 at ff_hot and -48.7 at ss_cold (warm_tt, warm_ff_hot, warm_ss_cold, 124, 129 and 145 s).

### Attempts at ss_cold

| Run | Change | Seconds | harmonic3 (dBc) | harmonic2 (dBc) | delay (ns) |
|---|---|---|---|---|---|
| a0_warm_ss | none, warm-up sample | 306 | -48.6 | -68.4 | -6.71 |
| diag_ideal_warm_ss | ideal 50 ohm switch | 300 | -72.7 | -69.1 | -1.08 |
| a1_wide2_ss | Mtop_n 48 um, Mtop_p 12 um, no warm-up sample | 179 | -65.2 | -65.2 | -3.62 |
| b1_short12_ss | 12 um shorting switch in each array, Mtop 24/6 um | 305 | -73.8 | -70.0 | -2.67 |
| b2_series24_ss | 24 um in each array, in series through a middle node | 325 | -64.4 | -70.6 | -3.65 |
| c1_boost_ss | Mtop_n gate kicked, 2.5 um kick capacitor | 337 | -62.3 | -69.1 | -1.35 |
| c2_boost35_ss | the same with a 3.5 um kick capacitor | 300 | -67.5 | -69.0 | -1.21 |
| c3_boost_w12_ss | 2.5 um kick capacitor, Mtop_n 12 um | 300 | -68.3 | -68.4 | -1.33 |
| d1_combo_ss | 3.5 um kick, 2 um shorting switch, Mtop_n 12 um | 200 | -72.0 | -68.9 | -1.16 |
| e1_params | 2 um kick, 2 um shorting switch, Mtop_n 12 um | 166 | -66.0 | -68.4 | -1.33 |
| e2_params | 2.7 um kick, 3 um shorting switch, Mtop_n 8 um | 153 | -72.2 | -69.0 | -1.17 |
| e3_params | 2.2 um kick, the same switches | 148 | -70.1 | -68.9 | -1.22 |
| e4_params | 2 um kick, the same switches | 161 | -68.9 | -69.0 | -1.27 |

The scratch seconds are the sampler and settle decks run one after the other, except a1 and d1, which ran their two sampler decks side by side. The e runs are whole model_parameters runs.

### What limited each change

Widening the switch helps the harmonic, but at ff_hot the top-plate NMOS is the main leak. Twice the width gave leak_lsb 0.115, trial_charge_lsb 0.055 and settle_error_lsb 0.079 (ta1_wide2_ff, 154 s).

A wide shorting switch fails the leakage row. After sampling the top plates stand up to 0.9 V apart with its gate at 0 V, and at ff_hot an sg13_lv_nmos of 0.13 um leaks 1.39 nA per um at 0.94 V, against 0.89 nA per um for the switch to vcm at 0.47 V. Its charge also moves from one plate straight to the other, which counts twice. In series form (b2's switch, tb2_series24_ff) leak_lsb was 0.47, trial_charge_lsb 0.35 and settle_error_lsb 0.17, most of it the middle node's own charge running into the lower plate. The run of b1's switch at ff_hot (tb1_short12_ff) gave leak_lsb 2.9, but that figure is not valid. It was integrated from 2 ns after sampling, when the plates already stood 0.9 V apart, so it counts the charging of junctions described in the next section as the plates come back together.

A longer channel does not buy a better ratio of on to off current. In a DC run of one device, 100 mV across it around vcm at ss_cold against 0.47 V across it with its gate at 0 V at ff_hot, the ratio was 2300 at 0.13 and 0.2 um and 1600 at 0.5 um, because the short device has the higher threshold (devices/). A PMOS leaks 150 times less when off, but conducts 28 times less at ss_cold. A higher gate voltage does buy it. At ss_cold the 0.13 um NMOS conducts 6 times as much with its gate at 1.2 V and 14 times as much at 1.3 V, and the gate is at 0 V in hold whatever it was while tracking.

The kick alone (c1 to c3) left the harmonic between -62 and -68 dBc. The held values then bend the other way from before (sampler_a3_per_v2 -0.0018 to -0.0032, against +0.0087), and we have not found the cause of that term. With the shorting switch as well the term fell to about -0.0011. The kick scales with vdd, so its size is set at ff_hot. With a 3.5 um capacitor sample_buf reached 1.71 V there (td1_combo_ff). With 2.7 um bootstrap_soa at ff_hot printed 3157 lines, Vgb of Mtop_n and Mshort and Vds and Vgd of Mgate_down up to 1.65 V (e2_soa), and with 2.2 um still 797 lines at 1.607 V (e3_soa). With 2 um it printed none (e1_soa).

With the sixteen samples, 0.5 mV at one sample moves the harmonic by several dB, so figures near -70 dBc are close to the resolution of the bench.

### Open: sample_buf above 1.6 V at ff, 1.32 V and -40 C

At the crossing ff, 1.32 V and -40 C (`signoff sim signoff/sar_adc.toml bootstrap_soa --corner ff_hot --at temp=-40 --out /work/runs/sampler/e4_soa_ff_cold/`, 48 s) bootstrap_soa printed 2974 lines. They are Vgb of Mtop_n and Mshort, and Vds, Vdb and Vgd of Mgate_down, all up to 1.643 V, so sample_buf rises 43 mV above the rating there. At 105 C the leakage of Mgate_up bleeds the kick and keeps it below 1.6 V. Two further lines, for the hold inverter xhold at 1.70 V, were not looked into, and this crossing was not run with the old cdac. Driving the kick from vref instead of vdd (f1_soa_ff_cold, 44 s) still gave 2688 lines at 1.641 V, with -69.2 dBc at ss_cold (f1_params_ss_cold, 147 s), so most of the excess is not the size of the kick, and we have not found where it comes from. The cdac must not count as closed at the corners until this crossing passes.

### Leakage through the shorting switch

cdac_tracking senses the current into each peer pin (Vpeer_p, Vpeer_n) and adds twice the charge moved from one plate to the other to the charge through the vcm pins. The current into a peer pin also charges that switch's junctions on the other plate, which is no loss, and over the MSB trial, where the plates move by 0.9 V, it is larger than the leakage itself. The bench therefore integrates it from 0.3 ns after the top plates open, when both are near vcm as they are again at the end, so that this part cancels, and the MSB trial falls inside. msb_trial_charge still counts the vcm pins alone, as its row says, and the leakage of the shorting switch over the MSB trial is counted in top_plate_leakage.

## Results

Schematic runs with the shorting switch and the kicked gate, one bench at one corner, with `signoff sim signoff/sar_adc.toml BENCH --corner CORNER --out /work/runs/sampler/RUN_CORNER/` (the ss_cold runs of cdac_tracking and model_parameters went to e4_tracking and e4_params).

| Row or figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| sampler_harmonic3_dbc | -68 dBc | -76.6 | -68.9 | -84.4 | e4_params |
| sampler_harmonic2_dbc | | -74.1 | -69.0 | -78.2 | e4_params |
| sampler_delay_ns | | -0.89 | -1.27 | -0.80 | e4_params |
| top_parasitic_ff | | 108.6 | 108.2 | 109.2 | e4_params |
| tracking_error (track_error_lsb) | 0.25 LSB | 0.0013 | 0.00076 | 0.0034 | e4_tracking |
| end_of_sampling (sequence_ns) | 1.5 ns | 0.957 | 1.385 | 0.761 | e4_tracking |
| sampling_order (order_margin_ns) | at least 0 | 0.102 | 0.100 | 0.075 | e4_tracking |
| msb_settling (settle_error_lsb) | 0.25 LSB | 0.0042 | 0.0021 | 0.051 | e4_tracking |
| top_plate_leakage (leak_lsb) | 0.1 LSB | 0.0018 | 0.0048 | 0.083 | e4_tracking |
| msb_trial_charge (trial_charge_lsb) | 0.1 LSB | 0.000044 | 0.00010 | 0.011 | e4_tracking |
| first_vcm (vcm_error_mv) | 10 mV | 0.90 | 0.82 | 0.89 | e4_reset |
| bootstrap_soa (soa_warnings) | 0 | 0 | 0 | 0 | e4_soa |
| well_forward_bias (forward_bias_mv) | 300 mV | 244 | 222 | 250 | e4_soa |

A model_parameters run took 134 to 161 s, cdac_tracking 162 s at ff_hot and 243 s at ss_cold, bootstrap_soa about 45 s and frontend_reset about 12 s. adc_codes was run once at tt (`signoff sim signoff/sar_adc.toml adc_codes --corner tt --out /work/runs/sampler/e4_codes/`, 874 s). All eight inputs converted to their ideal codes, code_error_lsb = 0, at 124.0 uW against 115.4 uW before. It was not run at ss_cold or ff_hot.

Before the shorting switch and the kicked gate, schematic runs from the worktree with `signoff sim signoff/sar_adc.toml BENCH --corner tt,ss_cold,ff_hot -j 2 --out /work/runs/frontend/RUN` gave the following.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|---|
| tracking_error | track_error_lsb | 0.25 LSB | 0.0030 | 0.129 | 0.0067 | tracking_v3 |
| end_of_sampling | sequence_ns | 1.5 ns | 0.943 | 1.354 | 0.752 | tracking_v3 |
| sampling_order | order_margin_ns | at least 0 | 0.102 | 0.105 | 0.075 | tracking_v3 |
| msb_settling | settle_error_lsb | 0.25 LSB | 0.0042 | 0.0020 | 0.048 | tracking_v3 |
| top_plate_leakage | leak_lsb | 0.1 LSB | 0.00028 | 0.00095 | 0.062 | tracking_v3 |
| msb_trial_charge | trial_charge_lsb | 0.1 LSB | 0.00017 | 0.00049 | 0.030 | tracking_v3 |
| | top_min_v | | 0.021 | 0.022 | 0.035 | tracking_v3 |
| first_vcm | vcm_error_mv | 10 mV | 0.80 | 0.54 | 0.86 | reset_v3 |
| bootstrap_soa | soa_warnings | 0 | 0 | 0 | 0 | soa_v3 |
| well_forward_bias | forward_bias_mv | 300 mV | 246 | 224 | 251 | soa_v3 |

The sampling_order margin at ss_cold is set by the driver enable after the emptied well, and at tt and ff_hot by the fastest P down after the slowest P up of the MSB trial.

adc_codes was run once at tt with this cdac (`signoff sim signoff/sar_adc.toml adc_codes --corner tt --out /work/runs/frontend/adc_codes_tt`). All eight inputs converted to their ideal codes (21, 1002, 130, 893, 260, 765, 402 and 611), code_error_lsb = 0, at 115.4 uW. It was not run at ss_cold or ff_hot.
