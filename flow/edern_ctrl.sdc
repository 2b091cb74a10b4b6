# =============================================================================
# edern_ctrl.sdc    Edern control logic constraints, 32 MHz CLK_REF
# =============================================================================

current_design edern_ctrl

# Clock
set period 31.25
create_clock -name clk_ref -period $period [get_ports clk_ref]
set_clock_uncertainty -setup 0.20 [get_clocks clk_ref]
set_clock_uncertainty -hold  0.05 [get_clocks clk_ref]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drivers and loads
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# Port budgets
# EN, SLOW and SAMPLE are asynchronous to CLK_REF. EN and SLOW pass
# two-flip-flop synchronisers and SAMPLE is read three cycles after the SLOW
# edge, so their budget only bounds the buffers and wires up to the first
# register. Each output leaves a third of the period to the smart-card
# processor or the analog cell that reads it.
set budget [expr {$period / 3.0}]
set_input_delay  -clock clk_ref -max $budget $inputs
set_input_delay  -clock clk_ref -min 0.0     $inputs
set_output_delay -clock clk_ref -max $budget $outputs
set_output_delay -clock clk_ref -min 0.0     $outputs
