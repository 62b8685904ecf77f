# cdac design notes

Each side has 1025 unit capacitors of 1.15 x 1.15 um, sampled on their bottom plates through bootstrapped NMOS switches in the isolated well while a transmission gate holds the top plate at vcm. The schematic is typed out by cells/cdac_sch.py. After sampling, the drivers are enabled only once the bootstrap has released the gates and emptied the well, so that no bottom plate is pulled below a well still at vin.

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
| b9 to b0 | input | trial bits, high drives the bottom plate to vref |
| bd | input | dummy unit, tied high on the N side and low on the P side |

rst_n was added after sample. Every instance in spice/sar_adc.spice and in the benches connects it to the converter's rst_n or to the bench's flip-flop reset.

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

In reset sample is low, so the top plates were connected to nothing and drifted (0.33, 0.08 and 0.89 V at tt, ss_cold and ff_hot in adc_codes). The first sample then shared their charge with vcm, which recovers through its 230 kOhm divider with a time constant near 2.3 us. Mhold_n and Mhold_p (1 um each) now hold the top plates at vcm while rst_n is low. The bench frontend_reset releases reset, tracks for four cycles and reads vcm at the first evaluation against its operating point. The row first_vcm allows 10 mV. In a scratch copy without Mhold_n and Mhold_p, frontend_reset found no operating point at tt and gave vcm_error_mv = 122 at ss_cold and 13.7 at ff_hot (/work/runs/frontend/scratch_nohold_reset).

## Bit input pushed above vdd

With the wider ups, bootstrap_soa at ff_hot printed 8 lines for the up NAND gates (/work/runs/frontend/soa_v2). The bench drives all twenty-two bit inputs from one flip-flop. The bit sat on input A, whose NMOS is next to the output, so when enable fell at the start of tracking and every up_b rose, the gate-drain capacitance kicked the shared bit net up to 1.596 V, against 1.582 V with the narrower ups (Vgb of the A device, limit 1.6 V, in a copy of the ff_hot deck in /work/runs/frontend/probe_soa). The Vds lines came from net1 between the two NMOS, left floating by enable. enable now takes input A and the bit input B, whose NMOS holds net1 at vss while the bit is high. With the inputs swapped the bit net rose only 85 mV above vdd and no line was printed (probe_soa/swap).

## Results

Schematic runs from the worktree after the changes above, with `signoff sim signoff/sar_adc.toml BENCH --corner tt,ss_cold,ff_hot -j 2 --out /work/runs/frontend/RUN`.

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
