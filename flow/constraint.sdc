current_design wake_sequencer

set period 2.162

create_clock -name ref -period $period [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_1 -pin X [get_ports clk]

# pd resets every flip-flop at once and only the two-stage synchroniser sees its release, so no
# path starts at it
set_false_path -from [get_ports pd]

# each enable settles within the REF period that launched it
set_output_delay 0 -clock ref [all_outputs]
set_load 0.005 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
