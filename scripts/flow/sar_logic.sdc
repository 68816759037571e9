# sar_logic at 16 MHz, pin timing against CLK and the comparator strobe

set period 62.5
create_clock -name CLK -period $period [get_ports CLK]

# LATCH is ~CLK gated by latch_enable and strobes the comparator on its rising
# edge. Its latency is taken through the gate's clock input only, never
# through the enable register.
create_generated_clock -name LATCH -source [get_ports CLK] -combinational -invert [get_ports LATCH]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports RST_N]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports COMP]
set analog_outputs [get_ports {SAMPLE DP[*] DN[*]}]
set macro_outputs [get_ports {DOUT[*] DRDY}]
set_load 0.05 $analog_outputs
set_load 0.05 [get_ports LATCH]
set_load 0.1 $macro_outputs

# COMP settles within 12 ns of the strobe, the comparator's resolving limit
set_input_delay -clock LATCH -max 12.0 [get_ports COMP]
set_input_delay -clock LATCH -min 0.2 [get_ports COMP]

# The DAC and the preamplifier get 25 ns to settle before the strobe, so the
# trial code and SAMPLE must reach them within 6.25 ns of the rising edge.
# They must also stay put while the comparator resolves, 12 ns after it.
set_output_delay -clock LATCH -max 25.0 $analog_outputs
set_output_delay -clock LATCH -min -12.0 $analog_outputs

# The result is read by the next rising edge outside the macro
set_output_delay -clock CLK -max [expr {$period / 2}] $macro_outputs
set_output_delay -clock CLK -min 0.0 $macro_outputs

# RST_N is asynchronous to CLK and reaches only the two flops that synchronise its
# release. The path to their reset pins keeps a bound, measured without clock
# latency, and no hold check. The rest of the logic is reset from the second flop,
# so its recovery and removal are timed against CLK like any other path.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# LATCH gate
namespace eval eiscap {
    # Follows a pin back through single-input cells to an input port or to
    # the output of a wider cell, and says whether the signal arrives upright
    proc upstream {pin} {
        set upright 1
        while 1 {
            set net [get_nets -of_objects $pin]
            set port [get_ports -quiet -of_objects $net -filter "direction == input"]
            if {[llength $port]} { return [list $port $upright] }
            set driver [get_pins -of_objects $net -filter "direction == output"]
            if {[llength $driver] != 1} { error "[get_full_name $net] has [llength $driver] drivers" }
            set inputs [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction == input"]
            if {[llength $inputs] != 1} { return [list $driver $upright] }
            switch [get_property [get_timing_edges -from $inputs -to $driver] sense] {
                positive_unate {}
                negative_unate { set upright [expr {!$upright}] }
                default { error "[get_full_name $driver] is not unate" }
            }
            set pin $inputs
        }
    }

    # The gate's enable pin, its clock pin and whether CLK arrives there upright
    proc latch_gate {} {
        set output {}
        foreach object [get_fanin -to [get_ports LATCH] -flat -levels 1] {
            if {![get_property $object is_port] && [get_property $object direction] eq "output"} { lappend output $object }
        }
        if {[llength $output] != 1} { error "LATCH has [llength $output] drivers" }
        set inputs [get_pins -of_objects [get_cells -of_objects $output] -filter "direction == input"]
        if {[llength $inputs] == 1} { lassign [upstream $inputs] output }
        if {[sta::object_type $output] eq "Port"} { error "LATCH is driven straight from [get_full_name $output]" }
        set gate [get_cells -of_objects $output]
        set enable {}
        set clock {}
        foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
            lassign [upstream $pin] source upright
            if {[sta::object_type $source] eq "Port" && [get_full_name $source] eq "CLK"} {
                lappend clock $pin $upright
            } else {
                lappend enable $pin
            }
        }
        if {[llength $enable] != 1 || [llength $clock] != 2} {
            error "[get_full_name $gate] driving LATCH is not a two-input gate of CLK and one enable"
        }
        return [list {*}$enable {*}$clock]
    }
}

# OpenSTA infers a clock-gating check only where the gated clock reaches a
# register, so we check the gate as data to data: latch_enable must settle
# before CLK falls at the gate and hold until CLK has risen there. A data
# check is zero-cycle, so the multicycle paths move its setup to the next
# falling edge and its hold to the same rising edge, as for a clock gate.
lassign [eiscap::latch_gate] latch_enable_pin latch_clock_pin latch_clock_upright
if {$latch_clock_upright} {
    set_data_check -fall_from $latch_clock_pin -to $latch_enable_pin -setup 0.0
    set_data_check -rise_from $latch_clock_pin -to $latch_enable_pin -hold 0.0
} else {
    set_data_check -rise_from $latch_clock_pin -to $latch_enable_pin -setup 0.0
    set_data_check -fall_from $latch_clock_pin -to $latch_enable_pin -hold 0.0
}
set_multicycle_path -setup 1 -to $latch_enable_pin
set_multicycle_path -hold -1 -to $latch_enable_pin
