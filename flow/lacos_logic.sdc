# CLOCKS
# clk_ref4 and fb4 run at 125 MHz at most (500 MHz divided by 4), and pclk serves the register port.
create_clock -name clk_ref4 -period 8.0 [get_ports clk_ref4]
create_clock -name fb4 -period 8.0 [get_ports fb4]
create_clock -name pclk -period 10.0 [get_ports pclk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# CROSSINGS
# The three domains are asynchronous and cross only through two-stage synchronisers and handshakes, so no
# hold check applies between them. Each crossing keeps a bound of one feedback period (2 ns at 16 GHz / 32)
# instead, which holds the Gray counters and the Johnson bits of one capture within the two feedback periods
# that the capture allows them.
set crossing_ns 2.0
foreach launch {clk_ref4 fb4 pclk} {
  foreach capture {clk_ref4 fb4 pclk} {
    if {$launch ne $capture} {
      set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
      set_max_delay -ignore_clock_latency $crossing_ns -from [get_clocks $launch] -to [get_clocks $capture]
    }
  }
}

# REGISTER PORT
set register_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set register_outputs [get_ports {prdata[*] pready}]
set_input_delay -clock pclk -max 3.0 $register_inputs
set_input_delay -clock pclk -min 0.5 $register_inputs
set_output_delay -clock pclk -max 3.0 $register_outputs
set_output_delay -clock pclk -min 0.0 $register_outputs

# ANALOG SIDE
# fbq, the divider's second Johnson bit, is synchronised beside fb4. It is timed from fb4's edge, since only
# its wire counts against the crossing bound.
set_input_delay -clock fb4 0.0 [get_ports fbq]

# The window comparators and the monitor's sampler are asynchronous and pass two synchroniser stages, and
# rst_n asserts at once and is released through each domain's own reset synchroniser.
set_false_path -from [get_ports {above below above_inner below_inner early rst_n}]

# Controls of the analog blocks, held to one clk_ref4 cycle
set_output_delay -clock clk_ref4 0.0 [get_ports {band[*] preset pump_en mon_code[*] lock}]

# ELECTRICAL
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
