# =============================================================================
# constraint.sdc           timing of boost_cal in the stage
# =============================================================================
current_design boost_cal

# clock: phi1, rising edge
create_clock -name phi1 -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks phi1]
set_clock_uncertainty -hold 0.05 [get_clocks phi1]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# The phase detector answers 0.3 ns after phi2 falls, 2.5 ns before phi1 rises,
# and holds its answer until the next fall of phi2.
set_input_delay -max 97.8 -clock phi1 [get_ports early]
set_input_delay -min 97.5 -clock phi1 [get_ports early]

# The trim lines must settle within phi1, before phi2 starts the chain at 52.5 ns.
set_output_delay -max 50 -clock phi1 [get_ports {trim[*] trim_probe[*] cal_done cal_out_of_range}]
set_output_delay -min 0 -clock phi1 [get_ports {trim[*] trim_probe[*] cal_done cal_out_of_range}]

# rst_n is asynchronous and released through the synchroniser; a bound keeps
# its assertion path from growing.
set_max_delay 10 -from [get_ports rst_n] -ignore_clock_latency
set_false_path -hold -from [get_ports rst_n]
