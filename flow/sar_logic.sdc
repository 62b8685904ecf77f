# sar_logic at 70 MHz
# Port delays count from the clock at the clk pin, which the comparator, the phase generator and
# the microcontroller take as well, so the logic's own tree is part of every port budget.
set clk_period 14.2857
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_nand2_2 -pin Y [get_ports decision]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports rst_n]

# The SR latch after the comparator settles at most 4.7 ns after the rising edge and not before
# 0.3 ns. The 4.7 ns are 0.3 ns from clk to the comparator's start and 4.3 ns of decision, latch
# included, which comparator_decision gives at ss, 1.08 V and 105 C, the slow Liberty's supply.
set_input_delay -clock clk -max 4.7 [get_ports decision]
set_input_delay -clock clk -min 0.3 [get_ports decision]

# rst_n is asynchronous to the logic. We assume the microcontroller releases it within 5 ns after a
# rising edge, so recovery and removal are timed against the falling edges around it.
set_input_delay -clock clk -max 5.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# DAC and front end
# The DAC settles for 5.6 ns before the comparator fires at the rising edge, and the driver gates
# take about 0.2 ns, so trial, trial_b and sample must arrive within 1.3 ns of the falling edge.
# They must also hold until the comparator has decided, 3.5 ns after the rising edge.
set dac_ports [get_ports {sample trial[*] trial_b[*]}]
set_output_delay -clock clk -max 5.8 $dac_ports
set_output_delay -clock clk -min -3.5 $dac_ports
# a NAND and a NOR of the drivers (9 fF) and about 100 um of wire
set_load 0.025 [get_ports {trial[*] trial_b[*]}]
# both bootstraps, both DACs' sample buffers and the phase generator
set_load 0.040 [get_ports sample]

# microcontroller
# It reads data and valid at the rising edge after they change, with 2 ns of setup and wiring
# and 0.5 ns of hold.
set mcu_ports [get_ports {data[*] valid}]
set_output_delay -clock clk -max 2.0 $mcu_ports
set_output_delay -clock clk -min -0.5 $mcu_ports
set_load 0.020 $mcu_ports
