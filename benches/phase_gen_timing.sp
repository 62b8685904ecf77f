phase_gen_timing: amplify delay, reset delay and vtail droop

* clock and conversion
.param period=14.2857n
.param start=1n

* supplies
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Vbias_supply bias_supply_source 0 {vdd}
Rbias_supply bias_supply_source bias_supply 1
Vlogic logic_supply 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 5

* clock through 50 ohm
Vclk clk_source 0 PULSE(0 {vdd} {start} 100p 100p {period/2-100p} {period})
Rclk clk_source clk 50

* sample from a falling-edge flip-flop, reset at the start, four cycles in fourteen
Xclock_inverter clk_n clk logic_supply 0 sg13g2_inv_1
Vdata data_source 0 PULSE(0 {vdd} {start+2*period} 100p 100p {4*period-100p} {14*period})
Rdata data_source data 100
Vrst rst_source 0 PULSE(0 {vdd} 0.5n 100p 100p 1 2)
Xsample_ff sample sample_n clk_n data rst_source logic_supply 0 sg13g2_dfrbp_1

* device under test
Xbias bias_supply 0 vref vcm vtail bias
Xphase vdd 0 clk sample vtail reset_b amplify amplify_b tail_gate phase_gen

* comparator and latch as the load, 1 mV input
Vinp inp_source 0 {vref/2+0.5m}
Rinp inp_source inp 100
XCinp inp 0 cap_cmim w=1.15u l=1.15u m=1024
Vinn inn_source 0 {vref/2-0.5m}
Rinn inn_source inn 100
XCinn inn 0 cap_cmim w=1.15u l=1.15u m=1024
Vload load_supply 0 {vdd}
Xcomparator load_supply 0 inp inn outp outn reset_b amplify amplify_b tail_gate comparator
Xlatch load_supply 0 outp outn q qb sr_latch

.control
set num_threads=1
save v(clk) v(sample) v(reset_b) v(amplify) v(tail_gate) v(vtail) v(vdd_source) i(Vdd)
tran 0.1n 460n

let half = v(vdd_source)[0] / 2
let t_sampling = 1n + 16.75 * 14.2857n
let t_second = 1n + 20.75 * 14.2857n
let t_first_edge = 1n + 21 * 14.2857n
let t_last_edge = 1n + 30 * 14.2857n

* delays in the first bit cycle after sampling
meas tran amp_phase_s trig v(reset_b) val=half rise=1 td=t_second targ v(amplify) val=half fall=1 td=t_second
meas tran reset_delay_s trig v(clk) val=half fall=1 td=t_second targ v(reset_b) val=half fall=1 td=t_second
let amp_phase_ns = amp_phase_s * 1e9
let reset_delay_ns = reset_delay_s * 1e9
print amp_phase_ns reset_delay_ns

* vtail droop, first and last bit cycle
meas tran vtail_first_v find v(vtail) at=t_first_edge-0.1n
meas tran vtail_first_min_v min v(vtail) from=t_first_edge to=t_first_edge+2n
meas tran vtail_last_v find v(vtail) at=t_last_edge-0.1n
let vtail_droop_pct = 100 * (vtail_first_v - vtail_first_min_v) / vtail_first_v
let vtail_sag_pct = 100 * (vtail_first_v - vtail_last_v) / vtail_first_v
print vtail_droop_pct vtail_sag_pct

* held in reset while sampling
meas tran sampling_reset_b_max_v max v(reset_b) from=t_sampling to=t_second-1n

* one conversion
let supply_power_uw = -1e6 * v(vdd_source) * i(Vdd)
meas tran phase_gen_power_uw avg supply_power_uw from=t_sampling to=t_sampling+200n
.endc
.end
