# comparator layout notes

The comparator is drawn by `layout/comparator.py`, a KLayout script that places the kit's PCells (nmos, pmos, via_stack) and the kit's own standard cells, which it reads from `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds` at build time. All device sizes sit in one table at the top of the script, copied from `cells/comparator.sch`, and `tests/test_layout_sizes.py` fails when the two differ. `make layout` writes `build/gds/comparator.gds` and `make picture` redraws `doc/comparator_layout.png` from it.

![comparator layout](../comparator_layout.png)

The picture is of the layout of commit d2e07ed.

## Floorplan

The cell is built in rows from the bottom up, with a channel of horizontal Metal3 tracks between each pair of rows. Gates and drains leave a row on Metal2 straps into the channel above it and sources into the channel below it. A row drawn upside down does the opposite. Metal4 lines join a net's tracks in different channels.

| Row, bottom up | Devices | Notes |
|---|---|---|
| tail | M11 | one PCell of 40 fingers, upside down, gate taken at its right end |
| input pair | M12, dummy, M1, M2, M2, M1, dummy, M12 | common-centroid ABBA row, each of M1 and M2 drawn as two halves of 6 fingers, M12 as two halves of one finger beyond the dummies |
| switches | M5, M3, M4, M6 | |
| PMOS, upside down | M7, M5b, M3b, M9, M10, M9, M4b, M6b, M8 | sources face an n-well tap that carries vdd, M10 alone in the middle |
| logic | x3, x7, x1, x5, x6, x2 (nand2, nand2b, xor2, nor2b, nand2b, nand2) | upside down, so the VSS rail meets the ring |
| output stages | M15 beside x3, with M18, M16 and M20 above it, mirrored beside x2 (M13, M17, M14, M19) | pull-up in the standard cells' well |

| Channel | Tracks, top down |
|---|---|
| tail | vss, tail, tail_mid, tail_gate |
| pair | core_n, inp and inn twisted, core_p, with empty tracks between them |
| switch | reset_b, core_n and core_p, load_gate_n and load_gate_p, amplify, amplify_b, with empty tracks between them |
| logic | outn and outp twisted, reset_b, amplify_b, tail_enable, core_n and core_p twisted |
| output | sense_n and sense_p |
| top, under the ring | tail_gate, sink_n_on and sink_p_on, amplify |

Where two nets are named with "and" in one channel, they share a track as mirror images (core_n on the left, core_p on the right), except where the table says twisted. A twisted pair uses two tracks and swaps them at the centre, so each net runs once on the upper and once on the lower track. tail_gate rises on Metal4 near the right side of the ring, clear of every other channel, and tail_enable rises on Metal4 straight from the gates of the two M12 halves to the logic channel.

A substrate ring of 0.8 um p+ runs round the cell, and every N+ area lies within 20 um of it (the standard cells carry their own taps).

## Matching

The left half holds the core_n side and the right half the core_p side, and every device on one side is the mirror image of its partner. M9 joins the two core nodes, so it is drawn as two mirrored halves of half the width, with source and drain swapped, and LVS merges them back. M10 is drawn once in the middle, with load_gate_n on its left strip and load_gate_p on its right, and both are taken down to the switch channel. Its gate is contacted at both ends of the gate bar. The input pair is an ABBA row, so core_n (M1, outer halves) and core_p (M2, inner halves) are each symmetric about the centre.

Every line that switches during an evaluation (amplify, amplify_b, reset_b and tail_enable) rises on a mirrored pair of Metal4 lines. From the centre out, the vertical lines are the core nodes, reset_b, amplify, amplify_b and tail_enable, so the lines next to the core nodes are those of reset_b, which holds still while the comparator regenerates. The comparator decides on a 1 mV input, and a coupling that differs by 0.1 fF between core_n and core_p turns a 1.2 V edge into a kick of about a millivolt, as large as the input. A single vertical line, or a device next to one core node only, therefore shows up as a difference between the two input signs in comparator_decision. This is why M12 sits beyond the dummies, where its gate line no longer runs beside the drains of the inner M2 halves alone.

The inputs float on the arrays' top plates in the converter, so a coupling that differs between inp and inn stays on the plates as an input step until the next sample. They are twisted in the pair channel and both drawn to the length of the longer one, and they lie between the two core tracks, so each input sees core_n along one half of its length and core_p along the other. tail_enable has no track in the pair channel, since it swings rail to rail as the evaluation starts. Magic gives 0.027 fF from tail_enable into inp and 0.002 fF into inn, against 0.985 and 0.002 fF when tail_enable ran two tracks from inp.

We keep core_n away from core_p and from the load gates with empty tracks, since during regeneration those nodes swing against each other and any coupling between them counts twice. For the same reason the two output tracks are twisted and kept apart.

The sense nodes are the most sensitive nodes of the cell. In a scratch study at ss_cold, halving the wiring capacitance of sense_n and sense_p took 0.15 ns off the decision time, while removing all wiring from core_n and core_p took 0.3 ns. The output NMOS therefore sit right above their pull-up, the NAND gates are mirrored so that their A pins face the output stage, and the sense nodes have a channel of their own.

## Checks

| Check | How | Result | Run |
|---|---|---|---|
| DRC | kit's KLayout deck in `signoff run signoff/comparator.toml` | no violation | commit d2e07ed |
| LVS | Magic and netgen against `build/xschem/comparator.spice` | 60 devices and 10 ports match | commit d2e07ed |
| Extraction | Magic, capacitance only | 151.4 fF of wiring, 1.8 fF on each sense node, 17.5 fF on each core node, 8.9 fF on each load gate | commit d2e07ed |
| LU.b and wide-metal spacing | `layout/check_rules.py` as the bench layout_rules | 0 and 0 | commit d2e07ed |
| decision time, extracted | comparator_decision, at most 3 ns | 2.68 ns (tt), 3.07 ns (ss_cold, missed), 2.59 ns (ff_hot) | commit d2e07ed |
| open_ring fault | `tests/faults/open_ring.patch` | caught by latch_up_distance, 2 N+ areas of M3 and M5 beyond 20 um | commit d2e07ed |
| half_tail fault | `tests/faults/half_tail.patch`, schematic and layout script | not judged, since decision_time misses at ss_cold without it (pending) | commit d2e07ed |

The decision time is measured on the extracted comparator, with bias, phase_gen and sr_latch around it as schematics, since they are not drawn yet, and it misses 3 ns at ss_cold (comparator design notes). The item decision_time and its schematic item both stand in `signoff/pending`. On the layout before the pair channel was changed, removing all wiring capacitance of the outputs, the load gates or the sense nodes would each take 0.13 to 0.14 ns off ss_cold with the old bench, and that of the core nodes almost nothing, so those three are where more margin would come from.

The checks in the table are those of `signoff run signoff/comparator.toml` on commit d2e07ed.

`layout/check_rules.py` measures two rules on the GDS that the kit's deck leaves out here. For LU.b it grows every contacted p+ tie outside the n-well by 20 um and counts the N+ pieces (outside the n-well) that stay uncovered. For the wide-metal spacing it takes the parts of each metal wider than the rule's width and counts the pairs of edges closer than the rule's space over a parallel run longer than its run. Both figures must be 0. `tests/test_layout_rules.py` draws small layouts at run time that break each rule, and one that keeps them all.

The planted fault `tests/faults/open_ring.patch` leaves out the left side of the substrate ring. Parts of M3 and M5 then lie more than 20 um from any tie, and the row latch_up_distance fails. `tests/faults/half_tail.patch` draws M11 with 10 fingers instead of 40 in the schematic and in the layout script alike, and its build remakes both (`make netlists layout`), so the decision time fails on the extracted cell at every corner. While decision_time misses at ss_cold without the fault, signoff cannot judge the fault, and it stands in `signoff/pending`.

The benches find the comparator's devices by their nets (`measure/comparator_devices.py`). Every role was found in the extracted netlists of signoff_2 and signoff_3 with the schematic's gate area, for example M1 as 12 fingers of 20.16 um2 in all and M7 as 2 fingers of 2.1 um2. The layout labels core_p, core_n, load_gate_p, load_gate_n, tail, sense_p, sense_n, sink_p and sink_n, so the extracted netlist keeps those names. With the layout key added in a scratch configuration outside signoff/ (kept as layout_key.toml in the run folder, which includes `signoff/sar_adc.toml`), comparator_decision and offset_sensitivity ran at tt on the extracted comparator of signoff_2 without an ngspice error. offset_sensitivity stepped all 12 fingers of M1 together and gave a nominal offset of -0.08 mV and a predicted sigma of 1.37 mV (M1/M2 1.24 mV, M7/M8 0.51 mV), and comparator_decision read the load currents of both M7 fingers (17.5 uA), in /work/runs/layout/v9_extracted_tt. make threshold-step was not run, since it simulates adc_codes.

## Decision time over 3 ns at ss_cold on the first extraction

Cause: the inherited layout with x6 and x7 added gave 3.16 ns at ss_cold, 2.95 ns for the other input sign. The wiring added 20 fF to each core node against the 3 fF that the schematic had estimated, 10 fF to each load gate and 2.6 fF to each sense node. reset_b and tail_enable rose on one Metal4 line each, on opposite sides, and M12 sat between the two M2 halves, so their edges coupled more into one core node than into the other.

Fix: in the order of the attempts below, every switching line got a mirrored pair of verticals, M10 moved to the middle so the load gates no longer cross the logic channel, opposing tracks were kept apart, M12 moved beyond the dummies, the twisted tracks end at their own last landing, the output NMOS moved next to their pull-ups with a channel for the sense nodes alone, and the lines of reset_b moved next to the core lines. The last step hardly moved ss_cold but halved the difference between the two signs, and took 0.06 ns off tt and 0.04 ns off ff_hot.

| Run in /work/runs/layout | Change | ss_cold, the two signs |
|---|---|---|
| decision_1 | inherited layout with x6 and x7 | 3.16 and 2.95 ns |
| attempt_single_trunks | one vertical each for amplify, amplify_b and reset_b, tracks 0.2 um wide | 2.81 and 3.76 ns |
| attempt_mirrored_trunks | mirrored verticals for amplify, amplify_b, reset_b and tail_enable | 3.10 and 3.04 ns |
| attempt_middle_m10 | M10 in the middle, no load gate tracks in the logic channel | 3.02 and 3.07 ns |
| attempt_spaced_tracks | empty tracks between opposing tracks, output tracks of their own length | 2.96 and 3.02 ns |
| attempt_twisted_outputs | M12 beyond the dummies, core tracks two apart, outputs twisted | 2.99 and 3.04 ns |
| attempt_sense_channel | output NMOS above the pull-ups, sense channel of its own | 2.91 and 2.96 ns |
| attempt_stage_reordered | M18 next to the NAND with its source on the cells' VSS | 2.90 and 2.95 ns |
| attempt_switch_lines_apart | reset_b's lines next to the core lines, an empty track between the load gates and amplify | 2.94 and 2.95 ns |

Run: each attempt is `signoff sim signoff/comparator.toml comparator_decision --corner ss_cold` on the layout of that step, with its DRC, LVS and extraction in the folder's checks. The nets that matter were found in the scratch study of /work/runs/layout/sensitivity, where the extracted capacitances of one group of nets were removed or halved at a time.

## One vertical line for a switching net

Cause: amplify, amplify_b and reset_b were moved to one Metal4 line each, to save wire. amplify then coupled 1.5 fF into core_n and 0.3 fF into core_p, and the falling amplify pushed the two core nodes apart by more than the input, so one sign took 3.76 ns.

Fix: every switching net rises on a mirrored pair of lines.

Run: /work/runs/layout/attempt_single_trunks.

## Notches and off-grid pins

Cause: 0.2 um tracks left a Metal3 notch of less than 0.21 um between two via pads closer than 0.5 um (M3.b), and the pin centres of sg13g2_nand2b_1 (0.4475 and 1.0225 um) are off the 5 nm grid, so the straps came out 0.195 um wide (M2.a).

Fix: close pads on one track are joined, and the pins are taken at 0.45 and 1.02 um, inside the pin shapes.

Run: /work/runs/layout/drc_lvs_1 for M2.a, the first checks of attempt_single_trunks for M3.b.

## half_tail did not build

Cause: the tail_gate vertical followed the gate end of M11, which moves to the middle of the cell when M11 has 10 fingers, and it then met the amplify_b line. The fault's build failed, which is no catch.

Fix: tail_gate rises at a fixed place near the right side of the ring.

Run: /work/runs/layout/signoff_1 (build failed), /work/runs/layout/signoff_2 (caught).
