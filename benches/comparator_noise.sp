comparator_noise: input-referred noise of the amplifier phase, fitted to the phase's length

* ngspice has no periodic noise analysis, so we take the static .noise of the comparator held in
* the amplifier phase, integrated from 1 MHz (slower drift acts as offset) and referred to the input
* by its low-frequency gain. measure/comparator_noise.py scales it by sqrt((1 - e^(-2T/tau)) /
* (1 - e^(-T/tau))^2), the one-pole excess of a phase of length T started from reset, with tau fitted
* to the held circuit's AC response and T measured in the clocked circuit. Not counted: the
* regeneration phase, the slew at the start of the phase and the operating point moving meanwhile.

.param period=14.2857n
.param start=1n

* held circuit: clock high and not sampling, so phase_gen holds reset_b high and tail_gate at
* vtail. At DC its amplify has already fallen, so amplify comes from the bench.
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Vref vref_source 0 {vref}
Rref vref_source vref 5
Vclk clk_source 0 {vdd}
Rclk clk_source clk 50
Vsample sample_source 0 0
Rsample sample_source sample 50
Vamplify amplify_source 0 {vdd}
Ramplify amplify_source amplify 50
Vamplify_b amplify_b_source 0 0
Ramplify_b amplify_b_source amplify_b 50

Xbias vdd 0 vref vcm vtail bias
Xphase vdd 0 clk sample vtail reset_b phase_amplify phase_amplify_b tail_gate phase_gen
Xdut vdd 0 inp inn outp outn reset_b amplify amplify_b tail_gate comparator
Xlatch vdd 0 outp outn q qb sr_latch
Xq_load q_load q vdd 0 sg13g2_inv_1
Xqb_load qb_load qb vdd 0 sg13g2_inv_1
.nodeset v(q)={vdd} v(qb)=0

* the noise and AC input on the inp side
Vin_p inp_source vcm DC 0 AC 1
Rinp inp_source inp 100
Rinn vcm inn 100
XCinp inp 0 cap_cmim w=38.3u l=38.3u m=1
XCinn inn 0 cap_cmim w=38.3u l=38.3u m=1

* clocked circuit on its own supplies, +-0.25 mV a plate, the sign changing every cycle
Vdd_clocked vdd_clocked_source 0 {vdd}
Rdd_clocked vdd_clocked_source vdd_clocked 1
Vref_clocked vref_clocked_source 0 {vref}
Rref_clocked vref_clocked_source vref_clocked 5
Vclk_clocked clk_clocked_source 0 PULSE(0 {vdd} {start} 100p 100p {period/2-100p} {period})
Rclk_clocked clk_clocked_source clk_clocked 50
Vsample_clocked sample_clocked_source 0 0
Rsample_clocked sample_clocked_source sample_clocked 50

Xbias_clocked vdd_clocked 0 vref_clocked vcm_clocked vtail_clocked bias
Xphase_clocked vdd_clocked 0 clk_clocked sample_clocked vtail_clocked reset_b_clocked amplify_clocked
+ amplify_b_clocked tail_gate_clocked phase_gen
Xclocked vdd_clocked 0 inp_clocked inn_clocked outp_clocked outn_clocked reset_b_clocked amplify_clocked
+ amplify_b_clocked tail_gate_clocked comparator
Xlatch_clocked vdd_clocked 0 outp_clocked outn_clocked q_clocked qb_clocked sr_latch
Xq_load_clocked q_load_clocked q_clocked vdd_clocked 0 sg13g2_inv_1
Xqb_load_clocked qb_load_clocked qb_clocked vdd_clocked 0 sg13g2_inv_1

Vstep_p inp_clocked_source vcm_clocked PULSE(-0.25m 0.25m {start+period/2+1n} 100p 100p {period-100p} {2*period})
Vstep_n inn_clocked_source vcm_clocked PULSE(0.25m -0.25m {start+period/2+1n} 100p 100p {period-100p} {2*period})
Rinp_clocked inp_clocked_source inp_clocked 100
Rinn_clocked inn_clocked_source inn_clocked 100
XCinp_clocked inp_clocked 0 cap_cmim w=38.3u l=38.3u m=1
XCinn_clocked inn_clocked 0 cap_cmim w=38.3u l=38.3u m=1

.control
set num_threads=1
* KLU gives wrong .noise results, so the sparse solver is chosen
option sparse

noise v(xdut.core_p,xdut.core_n) Vin_p dec 20 1meg 100g
let gain = noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0]
setplot noise2
let static_vn_mv_rms = 1e3 * onoise_total / gain
let low_frequency_gain = gain
print low_frequency_gain static_vn_mv_rms
echo "static_vn_mv_rms = $&static_vn_mv_rms" > comparator_noise_static.txt

ac dec 20 100k 100g
wrdata comparator_noise_ac.txt v(xdut.core_p,xdut.core_n)

save v(reset_b_clocked) v(amplify_clocked) v(inp_clocked) v(inn_clocked) v(xclocked.core_p) v(xclocked.core_n)
tran 20p 101n
wrdata comparator_noise_tran.txt v(reset_b_clocked) v(amplify_clocked) v(inp_clocked) v(inn_clocked) v(xclocked.core_p) v(xclocked.core_n)
.endc

.end
