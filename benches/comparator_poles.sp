comparator_poles: poles of the amplifier and the regeneration phase, fitted to the AC response at their operating points

.param amplify_level=vdd

* supplies
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Vref vref_source 0 {vref}
Rref vref_source vref 5

* Clock held high and not sampling, so phase_gen holds reset_b high and tail_gate at vtail.
* At DC its amplify has already fallen, so amplify comes from the bench to hold either phase.
Vclk clk_source 0 {vdd}
Rclk clk_source clk 50
Vsample sample_source 0 0
Rsample sample_source sample 50
Vamplify amplify_source 0 {amplify_level}
Ramplify amplify_source amplify 50
Vamplify_b amplify_b_source 0 {vdd-amplify_level}
Ramplify_b amplify_b_source amplify_b 50

* blocks
Xbias vdd 0 vref vcm vtail bias
Xphase vdd 0 clk sample vtail reset_b phase_amplify phase_amplify_b tail_gate phase_gen
Xdut vdd 0 inp inn outp outn reset_b amplify amplify_b tail_gate comparator
Xlatch vdd 0 outp outn q qb sr_latch
Xq_load q_load q vdd 0 sg13g2_inv_1
Xqb_load qb_load qb vdd 0 sg13g2_inv_1

* top plates at vcm behind the array capacitance
Vac_p inp_source vcm DC 0 AC 0.5
Vac_n inn_source vcm DC 0 AC -0.5
Rinp inp_source inp 100
Rinn inn_source inn 100
XCinp inp 0 cap_cmim w=38.3u l=38.3u m=1
XCinn inn 0 cap_cmim w=38.3u l=38.3u m=1

* The latch is steered to one state, so that its own metastable pole stays out of the list.
.nodeset v(q)={vdd} v(qb)=0

.control
set num_threads=1

* .pz was tried here and gave hundreds of spurious poles in the regeneration phase
* (the PSP internal nodes and the gates), so the poles come from a one-pole fit of
* the differential response in measure/comparator_poles.py.

* amplifier phase: diode-connected loads
ac dec 20 100k 100g
wrdata comparator_poles_amplify.txt v(xdut.core_p,xdut.core_n)

* regeneration phase: cross-coupled loads, at the balanced operating point
alterparam amplify_level = 0
reset
ac dec 20 100k 100g
wrdata comparator_poles_latch.txt v(xdut.core_p,xdut.core_n)
.endc

.end
