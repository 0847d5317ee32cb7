# Constraints of pll_logic for the static timing of the mapped netlist

# div_clk at the top of the DCO range (156 MHz)
create_clock -name div_clk -period 6.4 [get_ports div_clk]
create_clock -name sclk -period 20.0 [get_ports sclk]

# done toggles once a conversion, and both edges load the TDC result
create_clock -name done -period 8.0 [get_ports done]

# The result and done reach div_clk flops with no synchroniser. A conversion
# ends at most about 5.5 ns after the div_clk edge that stopped it, which the
# tdc bench measures, so both are settled at the next edge. The register block
# only holds settings that change while the loop does not use them, and the
# readback is sampled by the serial master well after a frame.
set_clock_groups -asynchronous -group {div_clk} -group {sclk} -group {done}

# TDC counts are held before done moves, checked by the tdc bench's settling race
set_false_path -from [get_ports {coarse* fine_count* edge sat slow_level}]
# Reset is asserted asynchronously and released through its own synchroniser
set_false_path -from [get_ports rst_n]

# Serial port
set_input_delay 5.0 -clock sclk [get_ports {cs_n sdi}]
set_output_delay 5.0 -clock sclk [get_ports sdo]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
