Done: first cut.

# phase_gen design notes

## Amplifier phase short at tt

Four dlygate4sd1_1 stages gave amp_phase_ns = 0.44 at tt (phase_gen_timing) against the 0.6 ns we aim at. Five stages gave 0.55.

## Power over budget

With five dlygate4sd1_1 stages, nand2_2 and inv_2, phase_gen_timing gave phase_gen_power_uw = 13.5 at tt against the 10 uW of the power budget. Without any load it was still 11.6, so most of it is the cells' own switching. A dlygate4sd3_1 gives the most delay for its switching energy, because only its two long-channel inverters are slow. The chain is now two dlygate4sd3_1 stages, and amplify and amplify_b are driven by nand2_1 and inv_1. With gate stand-ins for the comparator this gave 10.5 uW at tt.

The other chains tried at tt with the same loads were four dlygate4sd2_1 (0.67 ns, 12.3 uW) and a dlygate4sd3_1 followed by a dlygate4sd2_1 (0.53 ns, 9.9 uW).

phase_gen_timing now loads phase_gen with the comparator and the SR latch. It gives the following, so the block is still about 1.4 uW over its budget at tt:

| Corner | amp_phase_ns | phase_gen_power_uw |
|---|---|---|
| tt | 0.72 | 11.4 |
| ss_cold | 0.91 | 8.7 |
| ff_hot | 0.65 | 15.3 |

## Tail gate slow at ss_cold

With a 2 um NMOS in the tail switch and a 5 um2 tail stand-in, tail_gate took 0.26 ns after reset_b to reach 90% of vtail at ss_cold (phase_gen_timing, tail_rise_ns), a third of the amplifier phase. At ss_cold vtail is 0.46 V, so the PMOS half has less than its threshold of gate drive and the NMOS half carries the charge alone. A 4 um NMOS brought it to 0.14 ns. The comparator's tail gate (20 um by 0.5 um) took it back to 0.22 ns, and an 8 um NMOS gives 0.16 ns.

## Tail gate charge dumped in every reset

Cause: the pulldown took tail_gate to vss in every reset, so each amplifier phase charged the comparator's tail gate again from vtail. With the comparator firing every cycle, vtail fell from 408 to 380 mV over ten cycles at tt, which moved the comparator's offset along a slow ramp.

Fix: the tail gate switch stays on, so tail_gate follows vtail at all times, and the comparator switches its tail below M11 instead. The pulldown and the two inverters that drove the switch were removed. phase_gen_timing no longer prints tail_rise_ns, since tail_gate does not move.

Run: phase_gen_timing, /work/runs/comparator/final_blocks:

| Corner | amp_phase_ns | vtail_droop_pct | vtail_sag_pct | phase_gen_power_uw |
|---|---|---|---|---|
| tt | 0.72 | 0.42 | 0.015 | 9.9 |
| ss_cold | 0.91 | 0.24 | 0.00 | 7.6 |
| ff_hot | 0.65 | 0.73 | 0.016 | 13.4 |
