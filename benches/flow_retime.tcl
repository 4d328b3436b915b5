# =============================================================================
# flow_retime.tcl  one-corner timing of the routed cal_ctrl
# =============================================================================

set results  $::env(RETIME_RESULTS)
set liberty  $::env(RETIME_LIBERTY)
set path     $::env(RETIME_PATH)
set factor   $::env(RETIME_RC_FACTOR)
set spef     $::env(RETIME_SPEF)

# -----------------------------------------------------------------------------
# Design and constraints
# -----------------------------------------------------------------------------

read_liberty $liberty
read_db $results/6_final.odb
read_sdc $::env(RETIME_SDC)

# -----------------------------------------------------------------------------
# Parasitics
# -----------------------------------------------------------------------------

# The platform has one set of extraction rules. Every resistance and
# capacitance is scaled to the corner's extreme before the SPEF is written.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RETIME_RCX_RULES)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $spef
read_spef $spef
set_propagated_clock [all_clocks]

# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_worst_slack -$path -digits 4
report_checks -path_delay $path -format end -group_path_count 1000 \
  -endpoint_path_count 1 -digits 4
report_checks -path_delay $path -digits 4
