adc_codes: eight DC conversions as transistors, codes and power

* converter
.include ../spice/sar_adc.spice
.include ../build/logic/sar_logic.spice
.include ../tests/cases/adc_codes.spice

* options
* rshunt gives the floating top plates and boost nodes a DC path for the operating point.
* At reltol=1e-3 Newton breaks down when a decision reaches the logic after a coarse step, so the
* step is held to 100 ps instead of tightening reltol, which would double the run time.
* Gear with the same step stopped at ff_hot, trapezoidal completes every corner.
.option method=trap reltol=1e-3 rshunt=1e12

* timing
.param period=14.2857n
.param conversion={14*period}
.param start={1.5*period}
.param half_lsb={vref/1024}

* input offset from the code centres, in LSB
.param input_shift=0

* threshold step on the comparator's M1, in V
.param m1_threshold_shift=0
.csparam m1_threshold_shift={m1_threshold_shift}

* supplies
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Vref vref_source 0 {vref}
Rref vref_source vref 5

* clock and reset
Vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 {start-2n} 0 {start-1.9n} {vdd})
Rrst rst_source rst_n 50

* inputs
* Each code centre is applied as the tracking phase of its conversion starts, so every
* sample follows a large step from the other end of the range.
.func vin_p(code) {vref/2 + (code - 511.5 + input_shift)*half_lsb}
.func vin_n(code) {vref/2 - (code - 511.5 + input_shift)*half_lsb}
Vinp inp_source 0 pwl(0 {vin_p(code1)}
+ {start+1*conversion} {vin_p(code1)} {start+1*conversion+1n} {vin_p(code2)}
+ {start+2*conversion} {vin_p(code2)} {start+2*conversion+1n} {vin_p(code3)}
+ {start+3*conversion} {vin_p(code3)} {start+3*conversion+1n} {vin_p(code4)}
+ {start+4*conversion} {vin_p(code4)} {start+4*conversion+1n} {vin_p(code5)}
+ {start+5*conversion} {vin_p(code5)} {start+5*conversion+1n} {vin_p(code6)}
+ {start+6*conversion} {vin_p(code6)} {start+6*conversion+1n} {vin_p(code7)}
+ {start+7*conversion} {vin_p(code7)} {start+7*conversion+1n} {vin_p(code8)})
Vinn inn_source 0 pwl(0 {vin_n(code1)}
+ {start+1*conversion} {vin_n(code1)} {start+1*conversion+1n} {vin_n(code2)}
+ {start+2*conversion} {vin_n(code2)} {start+2*conversion+1n} {vin_n(code3)}
+ {start+3*conversion} {vin_n(code3)} {start+3*conversion+1n} {vin_n(code4)}
+ {start+4*conversion} {vin_n(code4)} {start+4*conversion+1n} {vin_n(code5)}
+ {start+5*conversion} {vin_n(code5)} {start+5*conversion+1n} {vin_n(code6)}
+ {start+6*conversion} {vin_n(code6)} {start+6*conversion+1n} {vin_n(code7)}
+ {start+7*conversion} {vin_n(code7)} {start+7*conversion+1n} {vin_n(code8)})
Rinp inp_source vinp 100
Rinn inn_source vinn 100

* device under test
Xadc vdd 0 vref vinp vinn clk rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid sar_adc

* outputs, each into one flip-flop input
Cout9 d9 0 2f
Cout8 d8 0 2f
Cout7 d7 0 2f
Cout6 d6 0 2f
Cout5 d5 0 2f
Cout4 d4 0 2f
Cout3 d3 0 2f
Cout2 d2 0 2f
Cout1 d1 0 2f
Cout0 d0 0 2f
Cvalid valid 0 2f

* measures
.csparam power_from={start}
.csparam power_to={start+8*conversion}

.control
set num_threads=1
save valid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdd vref vdd#branch vref#branch v.xadc.vlogic#branch
if m1_threshold_shift ne 0
  alter @n.xadc.xcomp.xm1.nsg13_lv_nmos[delvto] = m1_threshold_shift
end
tran 1n 1632n 0 100p
* Power is formed after the run. As behavioural sources, the products overflowed in the Newton
* steps of the operating point at ss_cold and put an error line in the log.
let supply_power = -v(vdd)*i(Vdd)
let reference_power = -v(vref)*i(Vref)
let logic_power = v(vdd)*i(v.xadc.vlogic)
meas tran supply_power_w avg supply_power from=$&power_from to=$&power_to
meas tran reference_power_w avg reference_power from=$&power_from to=$&power_to
meas tran logic_power_w avg logic_power from=$&power_from to=$&power_to
let power = (supply_power_w + reference_power_w)*1e6
let logic = logic_power_w*1e6
echo "power_uw = $&power"
echo "logic_power_uw = $&logic"
wrdata adc_codes.txt valid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
.endc
.end
