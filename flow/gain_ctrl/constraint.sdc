# ----------------------------------------------------------------------------
# constraint.sdc    Timing constraints of the gain decoder
# ----------------------------------------------------------------------------

current_design gain_ctrl

# Port budget
# The decoder has no clock. A virtual clock of 5 ns with zero input and
# output delays bounds every input-to-output path at 5 ns for setup and
# also gives the flow a hold check, which set_max_delay alone would not.
create_clock -name budget -period 5
set_input_delay  0 -clock budget [all_inputs]
set_output_delay 0 -clock budget [all_outputs]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
