current_design sar_cal

create_clock -name clk -period 40.0 [get_ports clk]

# Budget of a quarter period from the strobe to a settled comparator decision
set_input_delay 10.0 -clock clk [get_ports cmp]

# Both pass through two-flop synchronisers.
set_false_path -from [get_ports {cal_en rst_n}]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
