current_design wake_sequencer

set period 10000.0
set port_budget [expr {0.2 * $period}]

# bench clock
# the clock is propagated through the gate clk & en & hold, which neither divides nor selects it, so no generated clock
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# outputs
set_output_delay -clock clk -max $port_budget [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# enable and asynchronous resets
# en is asynchronous to clk, so its paths into the gate and the flops' resets get a bound from the port and no hold or removal check
set_input_delay -clock clk 0 [get_ports en]
set_max_delay $port_budget -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# derate
# the 5% derate of the slack figures, set here too so that the flow repairs against it
set_timing_derate -early 0.95
set_timing_derate -late 1.05
