# bootstrap design notes

The boost capacitor sits between the floating node boost and the well, so the gate is always the well plus the capacitor voltage. The well follows vin slowly through Minput while tracking, which keeps every terminal pair of the switches within vdd. At the end of sampling the node control is kicked up, Mpass opens and Mclamp ties the gate to the well. The well is then discharged and takes the gate with it. The runs below are scratch runs of cdac_tracking and bootstrap_soa as they were then, with vcm from an rhigh divider.

## Well fell together with the gate at the end of sampling

The first release pulled the gate down through the cascode stack while Mpass was still on, so the stack drained the boost capacitor and its bottom plate, the well. Mhold kept control at the well, and the weak Mrelease could not lift it. In cdac_tracking at tt the gate, well and boost fell together (at 79.10 ns: gate 0.86 V, well 0.62 V, boost 1.52 V), and the well started to fall before the switches were off.

We now kick control up through Ckick when the release starts, made Mrelease strong (1 um) and Mhold weak (0.15/0.5 um), and made Mcharge weak (0.15/1 um), because a strong Mcharge pulled boost to vdd as soon as the gate fell and dragged the well down through the capacitor. With a 3 um kick capacitor the well stayed above 0.98 V until the gate-to-well voltage was below vdd/2 (about 79.19 ns), and it crossed 0.9 V at 79.25 ns.

## Start switch exceeded the gate-drain limit

Mstart pulled control to the well when tracking starts, with its gate on sample_buf. Between release and discharge control sits a vdd above the well, so with sample_buf low Mstart saw a gate-drain voltage above 1.6 V. bootstrap_soa at tt printed 76 such lines after the operating point. Leaving Mstart out and relying on the kick alone did not start tracking (gate_max_v = 0.81 at tt).

Mstart now works through Mstart_cascode, whose gate is at vdd and whose p-well (Dstart) is tied to its source, so neither device sees more than vdd plus the input. bootstrap_soa at tt printed no line from either.

## Cascode of the gate pull-down exceeded Vds

With the stack switched on at the release, the node release fell to 0.3 V while the gate was still at 2.1 V. bootstrap_soa at tt printed 20 Vds and Vdb lines for Mcascode. The stack is now switched by discharge, when the gate has already come down to the well, and Mkeep holds release near vdd - Vt while tracking. After the change (with Cwell below) bootstrap_soa printed no line for Mcascode at tt, ss_cold and ff_hot.

## Gate charge lifted the well at the release

Without the stack at the release, Mclamp dumps the gate charge into the well, whose own capacitance is small. The well rose above vin and the bottom plates by up to 299 mV at tt (bootstrap_soa, at 279.35 ns). Cwell (14 x 14 um cap_cmim) from the well to vss cut this to 100 mV. Minput was widened to 0.3 um so that the well still settles within tracking.

## Boost n-well forward-biased when tracking starts

When tracking starts the boost node shares its charge with the gate load, and the floating n-well of the boost PMOS fell below vdd. The p+ drain of Mcharge at vdd was then forward-biased by 349 mV at tt with a 220 fF boost capacitor. With 390 fF, and the discharge held for one buffer delay into tracking, it was 244 mV. With Cwell it is 158 mV (bootstrap_soa, nwell_forward_bias_mv at tt).

## Gate fell before the top-plate switch opened

In the first cut the release followed sample through a single inverter, while the top-plate switch opens after two stages with a 12 um load. At tt the gate started to fall at 78.92 ns and the switch gate was still high until 78.96 ns. The release now follows a buffer and a NOR, and the discharge waits a dlygate4sd2 more. In cdac_tracking the gate was released 0.22 ns (tt) and 0.38 ns (ss_cold) after the top-plate switch opened.

## Release node tied to the well let the gate leak away

To remove the forward bias of the release p-well (up to 252 mV at ff_hot, when the gate drops to the well while release is still near vdd - Vt), Mkeep was fed from the well instead of vdd. Mcascode then had its full gate drive while tracking and drained the gate into the well. bootstrap_soa gave gate_drive_v = 0.94 at ss_cold (1.02 before), and at ff_hot the boost n-well was forward-biased by 851 mV and the main well by 347 mV. We went back to vdd, so the release p-well keeps its 252 mV, within the 300 mV limit.

## With the repaired cdac

The bootstrap itself was not changed when the cdac got its reset hold switches, the later down drivers and the wider up drivers. bootstrap_soa printed no line at tt, ss_cold or ff_hot, and the largest forward bias of an isolated p-well was 246, 224 and 251 mV (`signoff sim signoff/sar_adc.toml bootstrap_soa --corner tt,ss_cold,ff_hot -j 2 --out /work/runs/frontend/soa_v3`). One intermediate cdac drew 8 lines at ff_hot from its up NAND gates, as noted in cdac.md.
