# ----------------------------------------------------------------------------
# constraint.sdc           Decimator clock, ports and derates
# ----------------------------------------------------------------------------

current_design decimator

set clk_period 97.66
set io_fraction 0.2

# Clock
create_clock -name clk -period $clk_period [get_ports clk]

# Ports
# bs leaves the modulator's retiming flip-flop on the falling clock edge, at
# most 0.5 ns after it, so it is budgeted from that edge.
set_input_delay  -clock clk -clock_fall 0.5 [get_ports bs]
set_input_delay  -clock clk [expr {$clk_period * $io_fraction}] [get_ports rst_n]
set_output_delay -clock clk [expr {$clk_period * $io_fraction}] [get_ports {code[*] valid}]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
