# One corner of the routed sar_logic: extraction, constraints and slacks

foreach name {EISCAP_ROUTED_ODB EISCAP_CORNER EISCAP_CORNER_LIB EISCAP_RCX_RULES EISCAP_FLOW_SDC EISCAP_TIMING_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}
set corner $::env(EISCAP_CORNER)
set out $::env(EISCAP_TIMING_DIR)
file mkdir $out

read_liberty $::env(EISCAP_CORNER_LIB)
read_db $::env(EISCAP_ROUTED_ODB)

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(EISCAP_RCX_RULES)
write_spef $out/sar_logic_$corner.spef
read_spef $out/sar_logic_$corner.spef

# Constraints as written, against the built tree
set ::clock_tree_built 1
source $::env(EISCAP_FLOW_SDC)

# Reports
set report $out/timing_$corner.rpt
report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap input_pins} \
    -group_path_count 5 -digits 3 > $report
report_checks -path_delay min_max -format full_clock_expanded -to $latch_enable_pin -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_parasitic_annotation -report_unannotated >> $report
check_setup -verbose >> $report

# Figures
proc slack_ns {value} {
    if {![string is double -strict $value] || abs($value) > 1e3} { error "no constrained path ($value)" }
    return [format %.4f $value]
}
set setup [slack_ns [sta::time_sta_ui [sta::worst_slack_cmd max]]]
set hold [slack_ns [sta::time_sta_ui [sta::worst_slack_cmd min]]]
set gate_setup [slack_ns [get_property $latch_enable_pin slack_max]]
set gate_hold [slack_ns [get_property $latch_enable_pin slack_min]]

set figures [open $out/figures_$corner.txt w]
puts $figures "setup_slack_ns = $setup"
puts $figures "hold_slack_ns = $hold"
puts $figures "latch_gate_setup_slack_ns = $gate_setup"
puts $figures "latch_gate_hold_slack_ns = $gate_hold"
close $figures
