read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIB)

# extraction, scaled to the corner's capacitance
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX)
adjust_rc -cc_factor $::env(TIMING_RC) -gndc_factor $::env(TIMING_RC)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

puts "setup_slack = [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "hold_slack = [sta::time_sta_ui [sta::worst_slack_cmd min]]"
