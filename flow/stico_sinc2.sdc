# Stico decimator constraints

# The synthesis step reads the period from the name clk_period
set clk_period 2604.167
set ports_out [get_ports {CODE[*] VALID}]

# clock
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks CLK]
}

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK BIT RST_N}]
set_load 0.010 $ports_out
set_max_fanout 8 [current_design]

# BIT follows the CLK rising edge by tau_D, 20 to 130 ns
set_input_delay -clock CLK -min 20 [get_ports BIT]
set_input_delay -clock CLK -max 130 [get_ports BIT]

# RST_N is released from 20 ns after a CLK rising edge to 100 ns before the next
set_input_delay -clock CLK -min 20 [get_ports RST_N]
set_input_delay -clock CLK -max [expr {$clk_period - 100}] [get_ports RST_N]

# The reader samples CODE and VALID on the next rising edge
set_output_delay -clock CLK -min 0 $ports_out
set_output_delay -clock CLK -max 100 $ports_out

# 5% derate, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
