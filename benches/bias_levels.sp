bias_levels: vcm, vtail and bias power

* supplies
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Vref vref_source 0 {vref}
Rref vref_source vref 5
Vlogic logic_supply 0 {vdd}

* device under test
Xbias vdd 0 vref vcm vtail bias

* tail switch held open
Xphase logic_supply 0 clk sample vtail reset_b amplify amplify_b tail_gate phase_gen
Vclk clk 0 0
Vsample sample 0 {vdd}
Xtail 0 tail_gate 0 0 sg13_lv_nmos w=8u l=0.5u ng=1

* top-plate switches of both arrays, opened at 1.5 us
Vtrack track_source 0 PWL(0 {vdd} 1.5u {vdd} 1.5001u 0)
Rtrack track_source track 100
Xtrack_inverter track_b track logic_supply 0 sg13g2_inv_2
Xtrack_buffer track_gate track_b logic_supply 0 sg13g2_inv_2
XMtop_p_n top_p track_gate vcm 0 sg13_lv_nmos w=12u l=0.13u ng=6
XMtop_p_p top_p track_b vcm logic_supply sg13_lv_pmos w=6u l=0.13u ng=3
XCtop_p top_p 0 cap_cmim w=1.15u l=1.15u m=1024
XMtop_n_n top_n track_gate vcm 0 sg13_lv_nmos w=12u l=0.13u ng=6
XMtop_n_p top_n track_b vcm logic_supply sg13_lv_pmos w=6u l=0.13u ng=3
XCtop_n top_n 0 cap_cmim w=1.15u l=1.15u m=1024

* The ss_cold operating point fails to converge without this hint.
.nodeset v(vcm)={vref/2}

.control
set num_threads=1
save v(vcm) v(vtail) v(vdd_source) v(vref_source) i(Vdd) i(Vref)
tran 1n 1.6u

* levels and power before the switches open
meas tran vcm_v avg v(vcm) from=1u to=1.5u
meas tran vtail_v avg v(vtail) from=1u to=1.5u
let supply_power_uw = -1e6 * (v(vdd_source) * i(Vdd) + v(vref_source) * i(Vref))
meas tran bias_power_uw avg supply_power_uw from=1u to=1.5u

* charge kick from the opening switches
meas tran vcm_low_v min v(vcm) from=1.5u to=1.6u
meas tran vcm_high_v max v(vcm) from=1.5u to=1.6u
let vcm_kick_mv = 1000 * max(vcm_v - vcm_low_v, vcm_high_v - vcm_v)
print vcm_kick_mv
.endc
.end
