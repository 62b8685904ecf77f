comparator_decision: decision time with 1 mV between floating top plates, two conversions

.param period=14.2857n
.param start=1n
* each evaluation's input is set 1 ns into the reset half before it, at change + cycle * period
.param change={start+1n-period/2}
* the top plates take the array's 2.2 pF of about 2.33 pF, comparator input included
.param input=1m
.param attenuation=0.93
.param step={input/attenuation/2}

* supplies
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Vref vref_source 0 {vref}
Rref vref_source vref 5

* clock through the buffer that drives the converter's clock
Vclk clk_source 0 PULSE(0 {vdd} {start} 100p 100p {period/2-100p} {period})
Xclk clk clk_source vdd 0 sg13g2_buf_4

* sampling in cycles 0 to 3 and 14 to 17, conversions in cycles 4 to 13 and 18 to 27
Vsample sample 0 PWL(0 {vdd} {start+3.5*period} {vdd} {start+3.5*period+100p} 0
+ {start+13.5*period} 0 {start+13.5*period+100p} {vdd} {start+17.5*period} {vdd} {start+17.5*period+100p} 0)

* blocks wired as in sar_adc, the comparator on its own supply branch
Xbias vdd 0 vref vcm vtail bias
Xphase vdd 0 clk sample vtail reset_b amplify amplify_b tail_gate phase_gen
Vcomparator vdd comparator_supply 0
Xdut comparator_supply 0 inp inn outp outn reset_b amplify amplify_b tail_gate comparator
Xlatch vdd 0 outn outp decision decision_b sr_latch

* every input of the synthesised sar_logic that reads decision, each gate set to follow it
Xread_inv read_inv decision vdd 0 sg13g2_inv_1
Xread_aoi1 read_aoi1 decision vdd 0 vdd 0 sg13g2_a21oi_1
Xread_aoi2 read_aoi2 decision vdd 0 vdd 0 sg13g2_a21oi_1
Xread_aoi3 read_aoi3 decision vdd 0 vdd 0 sg13g2_a21oi_1
Xread_aoi4 read_aoi4 decision vdd 0 vdd 0 sg13g2_a21oi_1
Xread_mux read_mux 0 decision vdd vdd 0 sg13g2_mux2_1
Xread_nand read_nand decision vdd vdd 0 sg13g2_nand2_1
Xread_flop read_flop 0 decision vdd vdd 0 sg13g2_dfrbpq_1

* Top plates: the array and the plate's parasitic, held at vcm only while sampling. The bottom
* plates set the difference in the reset half of each cycle, so both signs follow both signs.
Strack_p inp vcm sample 0 track_switch
Strack_n inn vcm sample 0 track_switch
.model track_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15
Carray_p inp bottom_p 2.2p
Carray_n inn bottom_n 2.2p
Cparasitic_p inp 0 108f
Cparasitic_n inn 0 108f
Vbottom_p bottom_p 0 PWL(0 0
+ {change+4*period} 0 {change+4*period+100p} {-step}
+ {change+5*period} {-step} {change+5*period+100p} {step}
+ {change+7*period} {step} {change+7*period+100p} {-step}
+ {change+9*period} {-step} {change+9*period+100p} {step}
+ {change+11*period} {step} {change+11*period+100p} {-step}
+ {change+12*period} {-step} {change+12*period+100p} {step}
+ {change+13*period} {step} {change+13*period+100p} {-step}
+ {change+14*period} {-step} {change+14*period+100p} 0
+ {change+18*period} 0 {change+18*period+100p} {step}
+ {change+19*period} {step} {change+19*period+100p} {-step}
+ {change+21*period} {-step} {change+21*period+100p} {step}
+ {change+23*period} {step} {change+23*period+100p} {-step}
+ {change+25*period} {-step} {change+25*period+100p} {step}
+ {change+26*period} {step} {change+26*period+100p} {-step}
+ {change+27*period} {-step} {change+27*period+100p} {step})
Ebottom_n bottom_n 0 bottom_p 0 -1

* latch NAND threshold, from a slow ramp on a spare gate
Vramp ramp_source 0 PWL(0 0 200n {vdd})
Rramp ramp_source ramp 100
Xprobe probe_out ramp vdd vdd 0 sg13g2_nand2_1

.control
set num_threads=1
* measure/comparator_decision.py finds the load fingers by their nets and adds their currents
save v(reset_b) v(amplify) v(decision) v(decision_b) v(outp) v(outn) v(inp) v(inn) v(vtail) v(ramp) v(probe_out) i(Vcomparator)
tran 20p 396n
wrdata comparator_decision.txt v(reset_b) v(amplify) v(decision) v(decision_b) v(outp) v(outn) v(inp) v(inn) v(vtail) v(ramp) v(probe_out) i(Vcomparator)
.endc

.end
