# Embrix logic constraints
set clk_period 10.0

# Clocks
create_clock -name clk -period $clk_period [get_ports clk]

# div128 is 50 MHz in lock and at most 55 MHz at the top band code (7.06 GHz at ff), so the
# logic's own period leaves margin.
create_clock -name div128 -period 10.0 [get_ports div128]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate, cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Drive and load
set bus_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set async_inputs [get_ports {rst_n fll_active fll_far win_lo win_hi}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Ports, counted from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 3.0 $bus_inputs
set_input_delay {*}$outside -min 0.0 $bus_inputs
set_output_delay {*}$outside -max 3.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
set_input_delay {*}$outside 0.0 $async_inputs

# The reset and the analog status inputs are asynchronous and each enters through a two-flop
# synchroniser, so they get a bound of half a logic period and no hold check.
set_max_delay 5.0 -from $async_inputs
set_false_path -hold -from $async_inputs

# The band counter's clear, release and enable cross into div128 through synchronisers, and its
# count is read only after the enable has been low for four div128 edges. Both directions keep a
# bound of one logic period and no hold check.
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks div128]
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks div128] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks div128]
set_false_path -hold -from [get_clocks div128] -to [get_clocks clk]
