bootstrap_soa: bootstrap and its cdac over full-range input steps, with the kit's SOA check on

* the kit's models print a line for every limit exceeded, and the post script
* counts those of xboot and xcdac, since the flip-flops only stand in for sar_logic
.param SWSOA=1
.param period=14.2857n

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

* four conversions, tracking on cycles 1-4, 15-18, 29-32 and 43-46
Vd_sample d_sample 0 PWL(0 0
+ {1*period} 0 {1*period+0.1n} {vdd} {5*period} {vdd} {5*period+0.1n} 0
+ {15*period} 0 {15*period+0.1n} {vdd} {19*period} {vdd} {19*period+0.1n} 0
+ {29*period} 0 {29*period+0.1n} {vdd} {33*period} {vdd} {33*period+0.1n} 0
+ {43*period} 0 {43*period+0.1n} {vdd} {47*period} {vdd} {47*period+0.1n} 0)
Xff_sample sample sample_nc clk_b d_sample reset_b vdd 0 sg13g2_dfrbp_1

* every bottom plate ends each conversion at the level farthest from the next input
Vd_bits d_bits 0 PWL(0 0
+ {5*period} 0 {5*period+0.1n} {vdd} {19*period} {vdd} {19*period+0.1n} 0
+ {33*period} 0 {33*period+0.1n} {vdd})
Xff_bits bits bits_nc clk_b d_bits reset_b vdd 0 sg13g2_dfrbp_1

* input 1, 0, 1 and 0.5 V, each stepped just before tracking
Vin vin_src 0 PWL(0 0
+ {1.5*period-1n} 0 {1.5*period-0.9n} 1.0
+ {15.5*period-1n} 1.0 {15.5*period-0.9n} 0
+ {29.5*period-1n} 0 {29.5*period-0.9n} 1.0
+ {43.5*period-1n} 1.0 {43.5*period-0.9n} 0.5)
Rin vin_src vin 100

Xboot vdd 0 vin sample gate well bootstrap
* With one array, its half of the switch between the top plates goes to vcm, where the other plate
* sits while tracking. Its ends then stay within the same 0 to 1 V as in the converter.
Xcdac vdd 0 vref vin gate well vcm sample reset_b top vcm bits bits bits bits bits bits bits bits bits bits 0 cdac

* comparator input device
Xload vdd top 0 0 sg13_lv_nmos w=20u l=1u ng=4

.ic v(top)={vref/2}

.control
set num_threads=1
save v(vdd) v(vin) v(gate) v(well) v(xboot.control) v(xboot.boost) v(xboot.release) v(xboot.start)
+ v(xcdac.bottom9) v(xcdac.bottom8) v(xcdac.bottom7) v(xcdac.bottom6) v(xcdac.bottom5) v(xcdac.bottom4)
+ v(xcdac.bottom3) v(xcdac.bottom2) v(xcdac.bottom1) v(xcdac.bottom0) v(xcdac.bottomd)
tran 100p 830n

* isolated p-wells against every n+ area in them and against their n-well
let forward = -1
foreach node vin gate xboot.control vdd xcdac.bottom9 xcdac.bottom8 xcdac.bottom7 xcdac.bottom6 xcdac.bottom5 xcdac.bottom4 xcdac.bottom3 xcdac.bottom2 xcdac.bottom1 xcdac.bottom0 xcdac.bottomd
  let candidate = vecmax(v(well) - v($node))
  if candidate > forward
    let forward = candidate
  end
end
foreach node gate vdd
  let candidate = vecmax(v(xboot.release) - v($node))
  if candidate > forward
    let forward = candidate
  end
end
foreach node xboot.control vdd
  let candidate = vecmax(v(xboot.start) - v($node))
  if candidate > forward
    let forward = candidate
  end
end
let forward_bias_mv = forward*1000

* floating n-well of the boost PMOS against its p+ areas
let floating = -1
foreach node vdd gate xboot.control
  let candidate = vecmax(v($node) - v(xboot.boost))
  if candidate > floating
    let floating = candidate
  end
end
let nwell_forward_bias_mv = floating*1000

let gate_drive = vecmax(v(gate) - v(well))
let gate_max = vecmax(v(gate))
echo "gate_max_v = $&gate_max"
echo "gate_drive_v = $&gate_drive"
echo "nwell_forward_bias_mv = $&nwell_forward_bias_mv"
echo "forward_bias_mv = $&forward_bias_mv"
.endc

.end
