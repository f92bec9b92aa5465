# ermlc_afc constraints

current_design ermlc_afc

set ref_period 31.25
set fdiv_period 5.75
set io_share 0.3

# Clocks
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name fdiv -period $fdiv_period [get_ports fdiv]

# Propagate once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# The two clocks are unrelated. -allow_paths keeps the crossings timed, so the bounds below
# stay live. Without it the groups make every crossing false, and a false path beats
# set_max_delay.
set_clock_groups -asynchronous -allow_paths -group [get_clocks clk_ref] -group [get_clocks fdiv]

# Bound each crossing by one period of the receiving clock
# window -> win_1 is the only path from clk_ref into the fdiv domain. win_3 -> ack_1 and
# count -> the trial decision (state, trial, result) are the only paths back.
# -ignore_clock_latency times the data path alone, and the edge pairing that the two periods
# would give is replaced by the bound.
set_max_delay $fdiv_period -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks fdiv]
set_max_delay $ref_period -ignore_clock_latency -from [get_clocks fdiv] -to [get_clocks clk_ref]

# Drop the hold check on the crossings. window and win_3 are resampled by two flops, and the
# count is still when the compare logic reads it.
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fdiv]
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks clk_ref]

# Ports on clk_ref
# The radio's digital domain drives the inputs and takes busy, done and error on clk_ref.
# code, pre_en and hold go to the oscillator macro, and get the same share of the period.
# The fdiv domain has no port other than its clock.
set data_inputs [get_ports {rst_n auto start channel[*] code_in[*]}]
set data_outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 $data_outputs

set_input_delay -clock clk_ref -max [expr {$io_share * $ref_period}] $data_inputs
set_input_delay -clock clk_ref -min 0 $data_inputs
set_output_delay -clock clk_ref -max [expr {$io_share * $ref_period}] $data_outputs
set_output_delay -clock clk_ref -min 0 $data_outputs

# rst_n is released on clk_ref. The fdiv flops see it only while pre_en is low and the
# prescaler holds fdiv still, so its recovery and removal against fdiv are not timed.
set_false_path -from [get_ports rst_n] -to [get_clocks fdiv]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
