current_design sar_cal

create_clock -name clk -period 40.0 [get_ports clk]

# COMPARATOR INPUT
# The latest decision is budgeted at a quarter period after the strobe. The earliest is 0.5 ns,
# under the comparator's own 0.6 ns from its clock pin to its output at ff_hot with 50 mV of
# overdrive, because the clock gate and the wires ahead of that pin only add to it.
set_input_delay -max 10.0 -clock clk [get_ports cmp]
set_input_delay -min 0.5 -clock clk [get_ports cmp]

# The bit under decision reaches the DAC through the mux within its own period. The strobe to the
# DAC switches has 5 ns, and 3 ns of it are the logic's, between the comparator and the driver.
# OpenSTA counts the input delay in this path, so the bound is its 10 ns plus those 3 ns.
set_max_delay 13.0 -from [get_ports cmp] -to [get_ports {code[*]}]

# Route estimate and the inputs of the DAC driver and the pin buffer
set_load 0.02 [get_ports {code[*]}]

# Both pass through two-flop synchronisers.
set_false_path -from [get_ports {cal_en rst_n}]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
