# Power of the routed sar_logic at the typical corner, with its clock tree and extracted wires

foreach name {EISCAP_ROUTED_ODB EISCAP_POWER_LIB EISCAP_RCX_RULES EISCAP_FLOW_SDC EISCAP_VCD EISCAP_VCD_SCOPE EISCAP_POWER_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}
set out $::env(EISCAP_POWER_DIR)
file mkdir $out

read_liberty $::env(EISCAP_POWER_LIB)
read_db $::env(EISCAP_ROUTED_ODB)

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(EISCAP_RCX_RULES)
write_spef $out/sar_logic_typical.spef
read_spef $out/sar_logic_typical.spef

# Constraints as written, against the built tree
set ::clock_tree_built 1
source $::env(EISCAP_FLOW_SDC)

# Activity of the logic bench
read_vcd -scope $::env(EISCAP_VCD_SCOPE) $::env(EISCAP_VCD)
report_activity_annotation
report_parasitic_annotation -report_unannotated

# Outputs that drive nothing (spare adder outputs, the tree's dummy loads) have no wire to
# extract, so they are counted here and may be the only unannotated drivers
set unloaded 0
foreach pin [get_pins */*] {
    if {[get_property $pin direction] ne "output"} { continue }
    set net [get_nets -quiet -of_objects $pin]
    if {$net eq ""} { incr unloaded; continue }
    set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
    if {[llength $loads] == 0 && [llength [get_ports -quiet -of_objects $net]] == 0} { incr unloaded }
}
puts "drivers without loads = $unloaded"
report_power -digits 6
