comparator_offset: slow-ramp trip point, a coarse ramp then a fine one around its trip

.param period=14.2857n
.param start=1n
.param cycles=16
.param center=0
.param span=12m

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

* blocks
Xbias vdd 0 vref vcm vtail bias
Xphase vdd 0 clk sample vtail reset_b amplify amplify_b tail_gate phase_gen
Xdut vdd 0 inp inn outp outn reset_b amplify amplify_b tail_gate comparator
Xlatch vdd 0 outp outn q qb sr_latch
Xq_load q_load q vdd 0 sg13g2_inv_1
Xqb_load qb_load qb vdd 0 sg13g2_inv_1

* Differential ramp from center-span to center+span, split between the two top plates.
* Two cycles at the low end first, so the latch starts from a negative decision.
Vramp_p inp_source vcm PWL(0 {(center-span)/2} {start+2*period} {(center-span)/2} {start+(2+cycles)*period} {(center+span)/2})
Vramp_n inn_source vcm PWL(0 {-(center-span)/2} {start+2*period} {-(center-span)/2} {start+(2+cycles)*period} {-(center+span)/2})
Vramp_reference ramp_reference 0 PWL(0 {center-span} {start+2*period} {center-span} {start+(2+cycles)*period} {center+span})
Rinp inp_source inp 100
Rinn inn_source inn 100
XCinp inp 0 cap_cmim w=38.3u l=38.3u m=1
XCinn inn 0 cap_cmim w=38.3u l=38.3u m=1

.control
set num_threads=1
save v(reset_b) v(q) v(qb) v(inp) v(inn) v(vdd) v(ramp_reference)

* coarse ramp, 1.5 mV a cycle; the trip is the first fall of q
tran 50p 265n
let half = v(vdd)[0] / 2
meas tran coarse_trip when v(q)=half fall=1 from=29n
meas tran coarse_input find v(ramp_reference) at=coarse_trip

* Fine ramp, 0.2 mV a cycle. The ramp is read on the spare reference node because kickback
* moves the top plates by about 0.5 mV while the latch flips. q falls up to half a cycle
* after its evaluation starts, so the offset lies within 2.25 mV below the ramp at the trip.
let center_v = coarse_input - 1.125e-3
echo "fine ramp centred on $&center_v V"
alterparam center = $&center_v
alterparam span = 1.6m
reset
tran 50p 265n
wrdata comparator_offset.txt v(reset_b) v(q) v(qb) v(inp) v(inn)
.endc

.end
