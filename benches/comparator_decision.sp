comparator_decision: decision time with 1 mV input, the sign changing every cycle

.param period=14.2857n
.param start=1n

* supplies
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Vref vref_source 0 {vref}
Rref vref_source vref 5

* clock through 50 ohm, not sampling
Vclk clk_source 0 PULSE(0 {vdd} {start} 100p 100p {period/2-100p} {period})
Rclk clk_source clk 50
Vsample sample_source 0 0
Rsample sample_source sample 50

* blocks, the comparator on its own supply branch
Xbias vdd 0 vref vcm vtail bias
Xphase vdd 0 clk sample vtail reset_b amplify amplify_b tail_gate phase_gen
Vcomparator vdd comparator_supply 0
Xdut comparator_supply 0 inp inn outp outn reset_b amplify amplify_b tail_gate comparator
Xlatch vdd 0 outp outn q qb sr_latch

* inverters stand in for the logic's flip-flop inputs
Xq_load q_load q vdd 0 sg13g2_inv_1
Xqb_load qb_load qb vdd 0 sg13g2_inv_1

* top plates at vcm +-0.5 mV behind the array capacitance, sign set in each reset half
Vstep_p inp_source vcm PULSE(-0.5m 0.5m {start+period/2+1n} 100p 100p {period-100p} {2*period})
Vstep_n inn_source vcm PULSE(0.5m -0.5m {start+period/2+1n} 100p 100p {period-100p} {2*period})
Rinp inp_source inp 100
Rinn inn_source inn 100
XCinp inp 0 cap_cmim w=38.3u l=38.3u m=1
XCinn inn 0 cap_cmim w=38.3u l=38.3u m=1

* latch NAND threshold, from a slow ramp on a spare gate
Vramp ramp_source 0 PWL(0 0 200n {vdd})
Rramp ramp_source ramp 100
Xprobe probe_out ramp vdd vdd 0 sg13g2_nand2_1

.control
set num_threads=1
* measure/comparator_decision.py finds the load fingers by their nets and adds their currents
save v(reset_b) v(amplify) v(q) v(qb) v(outp) v(outn) v(inp) v(inn) v(vtail) v(ramp) v(probe_out) i(Vcomparator)
tran 20p 202n
wrdata comparator_decision.txt v(reset_b) v(amplify) v(q) v(qb) v(outp) v(outn) v(inp) v(inn) v(vtail) v(ramp) v(probe_out) i(Vcomparator)
.endc

.end
