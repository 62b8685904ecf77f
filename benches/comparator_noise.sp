comparator_noise: input-referred noise of the amplifier phase, an estimate from .noise

* ngspice has no periodic noise analysis and its devices are silent in transient, so this
* is the noise of the comparator held in the amplifier phase at its operating point. The
* output noise is integrated from 1 MHz, below which it acts as a slowly moving offset,
* up to where the amplifier's own poles have cut it off, and referred to the input by the
* low-frequency gain. The regeneration phase adds noise that this does not count.

* supplies
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Vref vref_source 0 {vref}
Rref vref_source vref 5

* Clock held high and not sampling, so phase_gen holds reset_b high and tail_gate at vtail.
* At DC its amplify has already fallen, so amplify comes from the bench.
Vclk clk_source 0 {vdd}
Rclk clk_source clk 50
Vsample sample_source 0 0
Rsample sample_source sample 50
Vamplify amplify_source 0 {vdd}
Ramplify amplify_source amplify 50
Vamplify_b amplify_b_source 0 0
Ramplify_b amplify_b_source amplify_b 50

* blocks
Xbias vdd 0 vref vcm vtail bias
Xphase vdd 0 clk sample vtail reset_b phase_amplify phase_amplify_b tail_gate phase_gen
Xdut vdd 0 inp inn outp outn reset_b amplify amplify_b tail_gate comparator
Xlatch vdd 0 outp outn q qb sr_latch
Xq_load q_load q vdd 0 sg13g2_inv_1
Xqb_load qb_load qb vdd 0 sg13g2_inv_1
.nodeset v(q)={vdd} v(qb)=0

* top plates at vcm behind the array capacitance, the noise input on the inp side
Vin_p inp_source vcm DC 0 AC 1
Rinp inp_source inp 100
Rinn vcm inn 100
XCinp inp 0 cap_cmim w=38.3u l=38.3u m=1
XCinn inn 0 cap_cmim w=38.3u l=38.3u m=1

.control
set num_threads=1
* KLU gives wrong .noise results, so the sparse solver is chosen
option sparse
noise v(xdut.core_p,xdut.core_n) Vin_p dec 20 1meg 100g
let gain = noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0]
setplot noise2
let vn_mv_rms = 1e3 * onoise_total / gain
let low_frequency_gain = gain
print low_frequency_gain vn_mv_rms
.endc

.end
