# Repair after the tree, with port delays against the built tree

set ::clock_tree_built 1
source $::env(EISCAP_FLOW_SDC)

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement after post-CTS repair failed: $message"
}
check_placement -verbose
