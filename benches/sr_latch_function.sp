sr_latch_function: set, hold, both-low and threshold of the output latch

* supplies
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1

* comparator outputs through 100 ohm, active low
Vinp inp_source 0 PWL(0 0 2n 0 2.1n {vdd} 25n {vdd} 25.1n 0 30n 0 30.1n {vdd} 43n {vdd} 43.1n 0)
Rinp inp_source inp 100
Vinn inn_source 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd} 31n {vdd} 41n 0)
Rinn inn_source inn 100

* device under test
Xlatch vdd 0 inp inn q qb sr_latch

* flip-flop inputs of the conversion logic
Vclk clk 0 0
Xq_ff q_ff q_ff_n clk q vdd vdd 0 sg13g2_dfrbp_1
Xqb_ff qb_ff qb_ff_n clk qb vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
save v(inp) v(inn) v(q) v(qb) v(vdd_source)
tran 20p 46n

let half = v(vdd_source)[0] / 2
let low = v(vdd_source)[0] / 10

* decision delay, both polarities
meas tran q_delay_s trig v(inn) val=half fall=1 targ v(q) val=low fall=1
meas tran qb_delay_s trig v(inp) val=half fall=1 td=20n targ v(qb) val=low fall=1 td=20n
let latch_delay_ns = 1e9 * max(q_delay_s, qb_delay_s)
print latch_delay_ns

* hold through reset
meas tran q_set_min_v min v(q) from=3n to=9.5n
meas tran q_clear_max_v max v(q) from=16n to=24n
meas tran qb_set_min_v min v(qb) from=16n to=24n
let hold_error_mv = 1000 * max(max(v(vdd_source)[0] - q_set_min_v, q_clear_max_v), v(vdd_source)[0] - qb_set_min_v)
print hold_error_mv

* input level that flips the latch
meas tran latch_threshold_v find v(inn) when v(qb)=half rise=1 td=31n

* both inputs low
meas tran q_both_low_v min v(q) from=44.5n to=46n
meas tran qb_both_low_v min v(qb) from=44.5n to=46n
let both_low_min_v = min(q_both_low_v, qb_both_low_v)
print both_low_min_v
.endc
.end
