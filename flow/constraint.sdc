# GEMBAR trim logic: one 1 MHz clock; ports budgeted as a fraction of the period.
current_design gembar_sar

set clk_name      clk
set clk_port_name clk
set clk_period    1000.0
set clk_io_pct    0.2

set clk_port [get_ports $clk_port_name]
create_clock -name $clk_name -period $clk_period $clk_port

# Ports: driven by a buf_4 and loading 10 fF (Liberty units: pF).
set non_clock_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $non_clock_inputs
set_load 0.010 [all_outputs]

set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock $clk_name $non_clock_inputs
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_outputs]

# 5 % derate on cell and net delays: early paths 5 % faster, late paths 5 % slower.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
