# Dashu sequencer constraints
current_design dashu_sequencer

set clk_period 254.6
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port electrical
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# burst counts and phases, timed on clk
set counts [get_ports {on_cycles[*] off_cycles[*]}]
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $counts
set_input_delay -min 0.0 -clock clk $counts

set phases [get_ports {phase_p phase_n}]
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk $phases
set_output_delay -min 0.0 -clock clk $phases

# rst_n is released asynchronously. The sequence flops load their reset
# values again until en has passed the synchroniser after the release, and
# the synchroniser's first stage takes an asynchronous input anyway, so
# recovery keeps a one-period bound and removal is not checked.
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk [get_ports rst_n]
set_input_delay -min 0.0 -clock clk [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# en is asynchronous. The clock on it only bounds the synchroniser's first
# stage to one period.
set_input_delay 0.0 -clock clk [get_ports en]
set_false_path -hold -from [get_ports en]
