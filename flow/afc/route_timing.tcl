# ermlc_afc routed timing at one corner

# Load the routed design at one corner
read_db $::env(AFC_ODB)
read_liberty $::env(AFC_LIB)
set ::clock_tree_built 1
read_sdc $::env(AFC_SDC)
read_spef $::env(AFC_SPEF)

# Apply the sign-off derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# Report unconstrained or unclocked logic
puts "== check_setup"
check_setup -verbose

# Report the worst slacks
puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4

# Report each crossing against its bound
puts "== crossing window"
report_checks -path_delay max -digits 4 -from [get_cells {window$*}] -to [get_cells {win_1$*}]
puts "== crossing ack"
report_checks -path_delay max -digits 4 -from [get_cells {win_3$*}] -to [get_cells {ack_1$*}]
puts "== crossing count"
report_checks -path_delay max -digits 4 -from [get_cells {count*}] -to [get_clocks clk_ref]

# Report cells and floorplan
puts "== cells"
report_cell_usage
report_design_area
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
foreach {name box} [list core [$block getCoreArea] die [$block getDieArea]] {
    puts [format "%s box %.3f x %.3f um" $name \
        [expr {double([$box dx]) / $micron}] [expr {double([$box dy]) / $micron}]]
}
puts "== end"
