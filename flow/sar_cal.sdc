source /opt/signoff/sdc.tcl

# CLOCK
# The comparator clock at 5 MHz. Every register of the search takes its
# falling edge.
create_clock -name clk -period 200 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Outputs carry the first inverter of the array's MSB bit cell, about 0.12 pF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.12 [all_outputs]

# PORT DELAYS
set outside [at_mean_arrival clk]

# cmp leaves the StrongARM latch about 1 ns after the rising edge at 1 mV
# overdrive (slow corner) and is held until the next rising edge. It is
# registered on the falling edge half a clock later, and 10 ns covers a
# slower decision.
set_input_delay {*}$outside -max 10 [get_ports cmp]
set_input_delay {*}$outside -min 0 [get_ports cmp]

# The code changes on a falling edge and the comparator decides 2.5 clocks
# later. The outputs are checked against the first rising edge instead, with
# 50 ns of that half clock kept for the bit cells' drivers, so the logic takes
# none of the settling time of the array and TIA.
set_output_delay {*}$outside -max 50 [get_ports {code[*] done sat}]
set_output_delay {*}$outside -min 0 [get_ports {code[*] done sat}]

# RESET
# rst_n is asserted asynchronously and released through the two-flop
# synchroniser, so it takes no input delay. The search registers wait at least
# a clock after release for running, and the 20 ns bound brings the release to
# every register well within it. A hold check has no meaning here.
set_max_delay -ignore_clock_latency 20 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
