# comparator layout notes

The comparator core is drawn by `layout/comparator.py`, a KLayout script that places the kit's PCells (nmos, pmos, cmim, via_stack) and the kit's own standard cells, which it reads from `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds` at build time. All device sizes sit in one table at the top of the script, copied from `cells/comparator.sch`, and `tests/test_layout_sizes.py` fails when the two differ. `make layout` writes `build/gds/comparator.gds` and `make picture` redraws `doc/comparator_layout.png` from it.

![comparator layout](../comparator_layout.png)

## Floorplan

The cell is built in rows from the bottom up, with a channel of horizontal Metal3 tracks between each pair of rows. Gates and drains leave a row on Metal2 straps into the channel above it and sources into the channel below it. A row drawn upside down does the opposite. Metal4 lines join a net's tracks in different channels.

| Row, bottom up | Devices | Notes |
|---|---|---|
| tail | M11 | one PCell, source bar tied straight to the ring |
| input pair | dummy, M1, M2, M12, M2, M1, dummy | common-centroid ABBA row, each of M1 and M2 drawn as two halves of ng/2 fingers, M12 in the middle |
| switches | M5, M3, M4, M6 | |
| PMOS, upside down | M7, M5b, M3b, M9, M10, M10, M9, M4b, M6b, M8 | sources face an n-well tap that carries vdd |
| logic | x3, x1, x2 (nand2, xnor2, nand2) | upside down, so the VSS rail meets the ring |
| output stages | M15 and M18, M16, M20 beside x3, mirrored beside x2 | pull-up in the standard cells' well, NMOS upside down across a small channel |

C5 and C6 sit on Metal5 and TopMetal1 over the standard cells. A substrate ring of 0.8 um p+ runs round the cell, and every N+ area lies within 20 um of it (the standard cells carry their own taps).

## Matching

The left half holds the core_n side and the right half the core_p side, and every device on one side is the mirror image of its partner. M9 and M10 join the two sides, so each is drawn as two mirrored halves of half the width, with source and drain swapped, and LVS merges them back. The input pair is an ABBA row, so core_n (M1, outer halves) and core_p (M2, inner halves) are each symmetric about the centre.

On the tracks we keep the loads of core_n and core_p equal in three ways. A net that only exists on one side shares a track with its partner as mirror images (core_n and core_p in the switch channel, the load gates, sense_n and sense_p). Nets that are needed on both sides run on full-width tracks of equal length. In the logic channel the two core tracks swap at the centre, so the straps from the PMOS sources are equally long for both nodes.

We also keep core_n away from core_p and from its own load gate with empty tracks. During regeneration those nodes swing against each other, so any coupling between them counts twice. For the same reason the output stages sit next to their NAND gates, which keeps sense_n and sense_p near 3 fF.

## Checks

| Check | How | Result |
|---|---|---|
| DRC | kit's KLayout deck, `signoff run signoff/comparator.toml` | |
| LVS | Magic and netgen against `build/xschem/comparator.spice` | |
| LU.b and wide-metal spacing | `layout/check_rules.py` as the bench layout_rules | |
| decision time, extracted | comparator_decision on the extracted core | |

`layout/check_rules.py` measures two rules on the GDS that the kit's deck leaves out here. For LU.b it grows every contacted p+ tie outside the n-well by 20 um and counts the N+ pieces (outside the n-well) that stay uncovered. For the wide-metal spacing it takes the parts of each metal wider than the rule's width and counts the pairs of edges closer than the rule's space over a parallel run longer than its run. Both figures must be 0. `tests/test_layout_rules.py` draws small layouts at run time that break each rule, and one that keeps them all.

The planted fault `tests/faults/open_ring.patch` leaves out the left side of the substrate ring. Parts of M3 and M5 then lie more than 20 um from any tie, and the row latch_up_distance fails.
