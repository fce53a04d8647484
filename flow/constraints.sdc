current_design nowvane_ctrl

# CLOCKS
# clk_bus is timed at its fastest (2 to 50 MHz) and CLK_DIV at the 64 MHz ring over 16.
create_clock -name clk_bus -period 20.0 [get_ports clk_bus]
create_clock -name clk_ref -period 30517.578 [get_ports clk_ref]
create_clock -name CLK_DIV -period 250.0 [get_ports clk_div]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# REGISTER PORT
set bus_inputs [get_ports {addr[*] wdata[*] we}]
set_input_delay -clock clk_bus -max 4.0 $bus_inputs
set_input_delay -clock clk_bus -min 0.0 $bus_inputs
set_output_delay -clock clk_bus -max 4.0 [get_ports {rdata[*]}]
set_output_delay -clock clk_bus -min 0.0 [get_ports {rdata[*]}]

# ANALOG CONTROLS
set analog_outputs [get_ports {en_vi en_amp preset hold en_ring en_out band[*] rnc[*] rnf[*] cs[*] rp[*]}]
set_output_delay -clock clk_ref -max 4.0 $analog_outputs
set_output_delay -clock clk_ref -min 0.0 $analog_outputs

# CROSSINGS
# The three clocks are asynchronous, and every crossing lands on a two-flop synchroniser or on a
# bundle held stable by a toggle handshake. Each data path keeps a 20 ns bound (one clk_bus period)
# in place of a clock group, so that a long wire across the block still shows.
set clocks {clk_bus clk_ref CLK_DIV}
foreach launch $clocks {
  foreach capture $clocks {
    if {$launch eq $capture} continue
    set_max_delay 20.0 -ignore_clock_latency -from [get_clocks $launch] -to [get_clocks $capture]
    set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
  }
}

# rst_n asserts asynchronously in every domain and is released through each domain's own
# synchroniser, so it keeps only a bound.
set_max_delay 20.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
