# bias design notes

## Tail current spread 3.6 times over the corners

The first cut fed the replica NMOS from vdd through rhigh. The feed current was 5.3 uA at tt, 2.9 uA at ss_cold and 10.2 uA at ff_hot, because rhigh moves by -2300 ppm/K on top of its wide sheet spread and the headroom above the diode follows vdd. A tail sized for 50 uA at ss_cold would then draw about 180 uA at ff_hot.

We now feed the replica from vref through rppd (170 ppm/K, 260 ohm/sq). The headroom is vref minus the diode voltage, so vdd no longer enters.

bias_levels, bias_power_uw before and after (the vcm divider is about 1 uW of it):

| Corner | rhigh from vdd | rppd from vref |
|---|---|---|
| tt | 7.26 | 5.85 |
| ss_cold | 3.73 | 4.65 |
| ff_hot | 15.42 | 7.46 |

## Operating point fails at ss_cold

With the top-plate switch stand-ins added to bias_levels, ngspice could not find the ss_cold operating point ("Transient op failed, timestep too small") after gmin and source stepping. Removing unrelated parts of the deck made it pass or fail at random, so no single device is at fault. A `.nodeset` of vcm at vref/2 in the deck fixes it, and `.option noopiter` did as well. bias_levels at ss_cold now runs and gives vcm_v = 0.49999.

## vtail sags over the bit cycles

Every amplifier phase takes the tail gate's charge from vtail and every reset dumps it to vss. With the comparator's tail (20 um by 0.5 um) and 6 pF on vtail, phase_gen_timing gave vtail_sag_pct (first to tenth bit cycle) of 1.97 at ss_cold, 2.44 at tt and 3.39 at ff_hot. Near threshold we estimate that as a tail current loss of up to a quarter. Raising the replica current to 8 uA helped little (2.31 at tt, 3.15 at ff_hot), because vtail and the charge per cycle rise with it. We raised the decoupling to 10 pF instead, which gives 1.43, 1.84 and 2.68, with a droop at each edge (vtail_droop_pct) of 0.28 to 0.30.

Since phase_gen no longer pulls tail_gate to vss in reset (see the phase_gen notes), the sag is gone: vtail_sag_pct is 0.015 (tt), 0.00 (ss_cold) and 0.016 (ff_hot) in phase_gen_timing, run /work/runs/comparator/final_blocks. The 10 pF stay, for the droop at each edge.
