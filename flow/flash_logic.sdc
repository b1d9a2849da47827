# Constraints of flash_logic, the encoder and range logic

set period 10.0

# Clocks
# track rises t_d (0.5 to 1 ns) after the falling clk_logic edge and falls with the next rising edge, so its
# rising edge carries the whole window as source latency.
create_clock -name clk_logic -period $period [get_ports clk_logic]
create_clock -name track -period $period -waveform [list [expr {$period / 2}] $period] [get_ports track]
set_clock_latency -source -rise -early 0.5 [get_clocks track]
set_clock_latency -source -rise -late 1.0 [get_clocks track]
set_clock_latency -source -fall 0.0 [get_clocks track]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drivers and loads
set comparators [get_ports {t[*] tb[*]}]
set outputs [get_ports {code[*] code_range}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets from the registers' mean clock arrival
source /opt/signoff/sdc.tcl
set logic_edge [at_mean_arrival clk_logic]
set track_edge [at_mean_arrival track]

# The SR latches settle 0.1 to 1.5 ns after the falling edge
set_input_delay {*}$logic_edge -clock_fall -max 1.5 $comparators
set_input_delay {*}$logic_edge -clock_fall -min 0.1 $comparators

set_output_delay {*}$logic_edge -max 2.0 $outputs
set_output_delay {*}$logic_edge -min 0.0 $outputs

# range_q goes to the range drivers, which capture nothing, so it has no hold bound
set_output_delay {*}$track_edge -max 2.0 [get_ports range_q]

# rst_n and range_pin change at any time: rst_n is released through two flip-flops and range_pin is
# sampled once at the track edge. They are launched by a virtual clock, whose cycle is replaced by a
# bound on the wire and which carries none of track's latency.
create_clock -name outside -period $period
set_input_delay -clock outside 0.0 [get_ports {rst_n range_pin}]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {rst_n range_pin}]
set_false_path -hold -from [get_ports {rst_n range_pin}]
