cdac_tracking: full-scale step, 57 ns of tracking, end of sampling and the MSB trial

.param period=14.2857n
.param fall_cycle=5
.param step_time=20.4n
.param polarity=1

* supplies
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Vref vref_src 0 {vref}
Rref vref_src vref 5

* vcm and the reference decoupling
Xbias vdd 0 vref vcm vtail bias

* clock and flip-flops standing in for sar_logic
Vclk clk_src 0 PULSE({vdd} 0 {period/2-50p} 100p 100p {period/2-100p} {period})
Rclk clk_src clk 50
Xclock clk_b clk vdd 0 sg13g2_inv_8
Vreset reset_b 0 PWL(0 0 3n 0 3.1n {vdd})

Vd_sample d_sample 0 PWL(0 0 {period} 0 {period+0.1n} {vdd} {fall_cycle*period} {vdd} {fall_cycle*period+0.1n} 0)
Xff_sample sample sample_nc clk_b d_sample reset_b vdd 0 sg13g2_dfrbp_1

* trial bits from one flip-flop each, Q to the P array and Q_N to the N array,
* all kept for a positive full-scale input
Vd_9 d_9 0 PWL(0 0 {fall_cycle*period} 0 {fall_cycle*period+0.1n} {vdd})
Vd_8 d_8 0 PWL(0 0 {(fall_cycle+1)*period} 0 {(fall_cycle+1)*period+0.1n} {vdd})
Vd_7 d_7 0 PWL(0 0 {(fall_cycle+2)*period} 0 {(fall_cycle+2)*period+0.1n} {vdd})
Vd_6 d_6 0 PWL(0 0 {(fall_cycle+3)*period} 0 {(fall_cycle+3)*period+0.1n} {vdd})
Vd_5 d_5 0 PWL(0 0 {(fall_cycle+4)*period} 0 {(fall_cycle+4)*period+0.1n} {vdd})
Vd_4 d_4 0 PWL(0 0 {(fall_cycle+5)*period} 0 {(fall_cycle+5)*period+0.1n} {vdd})
Vd_3 d_3 0 PWL(0 0 {(fall_cycle+6)*period} 0 {(fall_cycle+6)*period+0.1n} {vdd})
Vd_2 d_2 0 PWL(0 0 {(fall_cycle+7)*period} 0 {(fall_cycle+7)*period+0.1n} {vdd})
Vd_1 d_1 0 PWL(0 0 {(fall_cycle+8)*period} 0 {(fall_cycle+8)*period+0.1n} {vdd})
Vd_0 d_0 0 PWL(0 0 {(fall_cycle+9)*period} 0 {(fall_cycle+9)*period+0.1n} {vdd})
Xff_9 p9 n9 clk_b d_9 reset_b vdd 0 sg13g2_dfrbp_1
Xff_8 p8 n8 clk_b d_8 reset_b vdd 0 sg13g2_dfrbp_1
Xff_7 p7 n7 clk_b d_7 reset_b vdd 0 sg13g2_dfrbp_1
Xff_6 p6 n6 clk_b d_6 reset_b vdd 0 sg13g2_dfrbp_1
Xff_5 p5 n5 clk_b d_5 reset_b vdd 0 sg13g2_dfrbp_1
Xff_4 p4 n4 clk_b d_4 reset_b vdd 0 sg13g2_dfrbp_1
Xff_3 p3 n3 clk_b d_3 reset_b vdd 0 sg13g2_dfrbp_1
Xff_2 p2 n2 clk_b d_2 reset_b vdd 0 sg13g2_dfrbp_1
Xff_1 p1 n1 clk_b d_1 reset_b vdd 0 sg13g2_dfrbp_1
Xff_0 p0 n0 clk_b d_0 reset_b vdd 0 sg13g2_dfrbp_1

* full-scale step from -1 V to +1 V differential, or back with polarity=-1
Vinp vinp_src 0 PWL(0 {0.5-0.5*polarity} {step_time} {0.5-0.5*polarity} {step_time+0.1n} {0.5+0.5*polarity})
Vinn vinn_src 0 PWL(0 {0.5+0.5*polarity} {step_time} {0.5+0.5*polarity} {step_time+0.1n} {0.5-0.5*polarity})
Rinp vinp_src vinp 100
Rinn vinn_src vinn 100

* sampling front end
Xboot_p vdd 0 vinp sample gate_p well_p bootstrap
Xboot_n vdd 0 vinn sample gate_n well_n bootstrap
Vsense_p vcm vcm_p 0
Vsense_n vcm vcm_n 0
Vpeer_p top_n peer_p 0
Vpeer_n top_p peer_n 0
Xcdac_p vdd 0 vref vinp gate_p well_p vcm_p sample reset_b top_p peer_p p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 0 cdac
Xcdac_n vdd 0 vref vinn gate_n well_n vcm_n sample reset_b top_n peer_n n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 vdd cdac

* comparator input devices
Xload_p vdd top_p 0 0 sg13_lv_nmos w=20u l=1u ng=4
Xload_n vdd top_n 0 0 sg13_lv_nmos w=20u l=1u ng=4

* top plates left near vcm by the previous conversion
.ic v(top_p)={vref/2} v(top_n)={vref/2}

.control
set num_threads=1
save v(vdd_src) v(vref_src) v(clk) v(sample) v(top_p) v(top_n) v(vinp) v(vinn)
+ v(gate_p) v(well_p) v(gate_n) v(well_n) v(xcdac_p.sample_buf) v(xcdac_p.enable) v(xcdac_n.enable)
+ v(xcdac_p.down_enable_b) v(xcdac_n.down_enable_b) v(xcdac_p.up_b9) v(xcdac_p.down0) v(xcdac_n.up_b8) v(xcdac_n.down9)
+ i(vsense_p) i(vsense_n) i(vpeer_p) i(vpeer_n)

* reference with ten more cycles of tracking
alterparam fall_cycle=15
reset
tran 100p 236n
let half = v(vdd_src)[0]/2
meas tran ref_fall when v(sample)=$&half fall=1
let ref_at = ref_fall + 13n
let top_diff = v(top_p) - v(top_n)
let input_diff = v(vinp) - v(vinn)
meas tran ref_top find top_diff at=$&ref_at
meas tran ref_input find input_diff at=$&ref_at
let attenuation = -ref_top/ref_input
let lsb_top = attenuation*2*v(vref_src)[0]/1024
set reference = $curplot

* step just before tracking
alterparam fall_cycle=5
reset
tran 100p 224n
let half = v(vdd_src)[0]/2
meas tran sample_fall when v(sample)=$&half fall=1
meas tran top_open when v(xcdac_p.sample_buf)=$&half fall=1
let drive_p = v(gate_p) - v(well_p)
let drive_n = v(gate_n) - v(well_n)
meas tran gate_p_off when drive_p=$&half fall=1 td=$&sample_fall
meas tran gate_n_off when drive_n=$&half fall=1 td=$&sample_fall
* only the P well sits at 1 V, so it alone shows the discharge
meas tran well_start when v(well_p)=0.9 fall=1 td=$&sample_fall
meas tran well_low when v(well_p)=0.3 fall=1 td=$&sample_fall
meas tran enable_p when v(xcdac_p.enable)=$&half rise=1 td=$&sample_fall
meas tran enable_n when v(xcdac_n.enable)=$&half rise=1 td=$&sample_fall
meas tran down_enable_p when v(xcdac_p.down_enable_b)=$&half fall=1 td=$&sample_fall
meas tran down_enable_n when v(xcdac_n.down_enable_b)=$&half fall=1 td=$&sample_fall
* the slowest up and the fastest down of the MSB trial on each side
meas tran up_p when v(xcdac_p.up_b9)=$&half fall=1 td=$&sample_fall
meas tran down_p when v(xcdac_p.down0)=$&half rise=1 td=$&sample_fall
meas tran up_n when v(xcdac_n.up_b8)=$&half fall=1 td=$&sample_fall
meas tran down_n when v(xcdac_n.down9)=$&half rise=1 td=$&sample_fall
meas tran edge when v(clk)=$&half rise=1 td=$&sample_fall

let settled_at = sample_fall + 13n
let top_diff = v(top_p) - v(top_n)
meas tran top_edge find top_diff at=$&edge
meas tran top_settled find top_diff at=$&settled_at

let leak_from = sample_fall + 2n
let leak_to = sample_fall + 10*14.2857n
meas tran charge_p integ i(vsense_p) from=$&leak_from to=$&leak_to
meas tran charge_n integ i(vsense_n) from=$&leak_from to=$&leak_to

* The current into a peer pin also charges that switch's junctions on the other plate, which is no
* loss. It is integrated from just after the plates open, when both are near vcm as they are again at
* the end, so that this part cancels. The MSB trial falls inside, where the switch leaks the most.
let peer_from = top_open + 0.3n
meas tran peer_charge_p integ i(vpeer_p) from=$&peer_from to=$&leak_to
meas tran peer_charge_n integ i(vpeer_n) from=$&peer_from to=$&leak_to

let gate_first = gate_p_off
if gate_n_off < gate_first
  let gate_first = gate_n_off
end
let gate_last = gate_p_off
if gate_n_off > gate_last
  let gate_last = gate_n_off
end
let enable_first = enable_p
if enable_n < enable_first
  let enable_first = enable_n
end
let enable_last = down_enable_p
if down_enable_n > enable_last
  let enable_last = down_enable_n
end

* order of the end of sampling
let margin = gate_first - top_open
if well_start - gate_last < margin
  let margin = well_start - gate_last
end
if enable_first - well_low < margin
  let margin = enable_first - well_low
end
if down_p - up_p < margin
  let margin = down_p - up_p
end
if down_n - up_n < margin
  let margin = down_n - up_n
end

* leakage is the charge through each vcm pin over ten bit cycles, and twice the charge from one
* plate to the other through the switch between them, referred to the input by the nominal array of 1025 units
let array_cap = 1025*2.168e-15
let lsb_top = {$reference}.lsb_top
let attenuation = {$reference}.attenuation
let track_error_lsb = abs(top_settled - {$reference}.ref_top)/lsb_top
let sequence_ns = (enable_last - sample_fall)/1n
let order_margin_ns = margin/1n
let settle_error_lsb = abs(top_edge - top_settled)/lsb_top
let leak_lsb = abs(charge_p - charge_n + 2*(peer_charge_p - peer_charge_n))/array_cap/(2*v(vref_src)[0]/1024)
echo "attenuation = $&attenuation"
echo "track_error_lsb = $&track_error_lsb"
echo "sequence_ns = $&sequence_ns"
echo "order_margin_ns = $&order_margin_ns"
echo "settle_error_lsb = $&settle_error_lsb"
echo "leak_lsb = $&leak_lsb"

* charge drawn through the top-plate switches from the emptied well to the first evaluation
meas tran trial_p integ i(vsense_p) from=$&well_low to=$&edge
meas tran trial_n integ i(vsense_n) from=$&well_low to=$&edge
meas tran top_low min v(top_p) from=$&well_low to=$&edge
let trial_error = abs(trial_p - trial_n)/array_cap/(2*v(vref_src)[0]/1024)
set step = $curplot

* full-scale step the other way, where the N top plate swings low
alterparam polarity=-1
reset
tran 100p 224n
let half = v(vdd_src)[0]/2
meas tran sample_fall when v(sample)=$&half fall=1
meas tran well_low when v(well_n)=0.3 fall=1 td=$&sample_fall
meas tran edge when v(clk)=$&half rise=1 td=$&sample_fall
meas tran trial_p integ i(vsense_p) from=$&well_low to=$&edge
meas tran trial_n integ i(vsense_n) from=$&well_low to=$&edge
meas tran top_low min v(top_n) from=$&well_low to=$&edge
let array_cap = 1025*2.168e-15
let trial_error = abs(trial_p - trial_n)/array_cap/(2*v(vref_src)[0]/1024)

let step_error = {$step}.trial_error
let step_low = {$step}.top_low
let trial_charge_lsb = trial_error
if step_error > trial_charge_lsb
  let trial_charge_lsb = step_error
end
let top_min_v = top_low
if step_low < top_min_v
  let top_min_v = step_low
end
echo "trial_charge_lsb = $&trial_charge_lsb"
echo "top_min_v = $&top_min_v"
.endc

.end
