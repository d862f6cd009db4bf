# pvtmon_seq constraints

# Define the 100 MHz clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Leave 2 ns on each side for the integrator's logic and wiring
set sync_inputs {}
foreach port [all_inputs -no_clocks] {
  if { [get_name $port] != "cmp" } {
    lappend sync_inputs $port
  }
}
set_input_delay -max 2.0 -clock clk $sync_inputs
set_input_delay -min 0.2 -clock clk $sync_inputs
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Bound only the wire of cmp, because it is asynchronous and meets a two-flop synchronizer
set_input_delay 0.0 -clock clk [get_ports cmp]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports cmp]
set_false_path -hold -from [get_ports cmp]

# Model the port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
