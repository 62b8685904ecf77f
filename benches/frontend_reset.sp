frontend_reset: reset, then the first conversion, vcm at its first evaluation

* rshunt as in adc_codes, so the operating point is found the same way
.option rshunt=1e12

.param period=14.2857n
.param release=19.4n
.param half_lsb={vref/1024}

* supplies
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Vref vref_src 0 {vref}
Rref vref_src vref 5

* vcm and the reference decoupling
Xbias vdd 0 vref vcm vtail bias

* clock and reset
Vclk clk_src 0 PULSE({vdd} 0 {period/2-50p} 100p 100p {period/2-100p} {period})
Rclk clk_src clk 50
Xclock clk_b clk vdd 0 sg13g2_inv_8
Vrst rst_src 0 PWL(0 0 {release} 0 {release+0.1n} {vdd})
Rrst rst_src rst_n 50

* flip-flops standing in for sar_logic
* The first falling edge after reset raises sample, the fifth lowers it and sets the MSB trial.
Vd_sample d_sample 0 PWL(0 {vdd} {5*period} {vdd} {5*period+0.1n} 0)
Xff_sample sample sample_nc clk_b d_sample rst_n vdd 0 sg13g2_dfrbp_1
Vd_9 d_9 0 PWL(0 0 {5*period} 0 {5*period+0.1n} {vdd})
Xff_9 p9 n9 clk_b d_9 rst_n vdd 0 sg13g2_dfrbp_1
Xff_rest p_rest n_rest clk_b 0 rst_n vdd 0 sg13g2_dfrbp_1

* first input of adc_codes (code 21)
Vinp vinp_src 0 {vref/2 + (21 - 511.5)*half_lsb}
Vinn vinn_src 0 {vref/2 - (21 - 511.5)*half_lsb}
Rinp vinp_src vinp 100
Rinn vinn_src vinn 100

* sampling front end
Xboot_p vdd 0 vinp sample gate_p well_p bootstrap
Xboot_n vdd 0 vinn sample gate_n well_n bootstrap
Xcdac_p vdd 0 vref vinp gate_p well_p vcm sample rst_n top_p top_n
+ p9 p_rest p_rest p_rest p_rest p_rest p_rest p_rest p_rest p_rest 0 cdac
Xcdac_n vdd 0 vref vinn gate_n well_n vcm sample rst_n top_n top_p
+ n9 n_rest n_rest n_rest n_rest n_rest n_rest n_rest n_rest n_rest vdd cdac

* comparator input devices
Xload_p vdd top_p 0 0 sg13_lv_nmos w=20u l=1u ng=4
Xload_n vdd top_n 0 0 sg13_lv_nmos w=20u l=1u ng=4

.control
set num_threads=1
save v(vdd_src) v(clk) v(sample) v(vcm) v(top_p) v(top_n)
tran 100p 92n
let half = v(vdd_src)[0]/2
meas tran track_start when v(sample)=$&half rise=1
meas tran sample_fall when v(sample)=$&half fall=1
meas tran edge when v(clk)=$&half rise=1 td=$&sample_fall
let before = track_start - 0.2n
meas tran top_p_reset find v(top_p) at=$&before
meas tran top_n_reset find v(top_n) at=$&before
meas tran vcm_first find v(vcm) at=$&edge

* The operating point is the settled state, since no DC current flows through the arrays.
let vcm_settled = v(vcm)[0]
let vcm_error_mv = abs(vcm_first - vcm_settled)*1000
echo "vcm_settled_v = $&vcm_settled"
echo "vcm_error_mv = $&vcm_error_mv"
.endc

.end
