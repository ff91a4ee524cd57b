current_design gembar_sar

# 1 MHz clock, ports budgeted at 20 % of the period
set clk_name      clk
set clk_port_name clk
set clk_period    1000.0
set clk_io_pct    0.2

set clk_port [get_ports $clk_port_name]
create_clock -name $clk_name -period $clk_period $clk_port

# ports: buf_4 drive, 10 fF load (Liberty units are pF)
set non_clock_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $non_clock_inputs
set_load 0.010 [all_outputs]

set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock $clk_name $non_clock_inputs
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_outputs]

# 5 % early and late derate on cell and net delays
set_timing_derate -early 0.95
set_timing_derate -late 1.05
