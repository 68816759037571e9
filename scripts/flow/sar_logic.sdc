# sar_logic at 16 MHz, pin timing against CLK and the comparator strobe

set period 62.5
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# LATCH is ~CLK gated by latch_enable and strobes the comparator on its rising
# edge. Its latency is taken through the gate's clock input only, never
# through the enable register.
create_generated_clock -name LATCH -source [get_ports CLK] -combinational -invert [get_ports LATCH]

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
# trial code and SAMPLE must reach them within 6.25 ns of the rising edge
set_output_delay -clock LATCH -max 25.0 $analog_outputs
set_output_delay -clock LATCH -min 0.0 $analog_outputs

# The result is read by the next rising edge outside the macro
set_output_delay -clock CLK -max [expr {$period / 2}] $macro_outputs
set_output_delay -clock CLK -min 0.0 $macro_outputs

# RST_N is asynchronous to CLK. Its release keeps a bound on the path to the
# reset pins, measured without clock latency, and no hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# LATCH gate
namespace eval eiscap {
    # The gate is the one cell with two inputs between latch_enable and LATCH
    proc latch_gate_pins {} {
        set register [get_cells latch_enable*]
        if {[llength $register] != 1} { error "found [llength $register] latch_enable registers" }
        set fanout [get_fanout -from [get_pins -of_objects $register -filter "direction == output"] -flat]
        set found {}
        foreach cell [get_fanin -to [get_ports LATCH] -flat -only_cells] {
            set inputs [get_pins -of_objects $cell -filter "direction == input"]
            if {[llength $inputs] != 2} continue
            set enable {}
            set clock {}
            foreach pin $inputs {
                if {$pin in $fanout} { lappend enable $pin } else { lappend clock $pin }
            }
            if {[llength $enable] == 1 && [llength $clock] == 1} { lappend found [list $enable $clock] }
        }
        if {[llength $found] != 1} { error "found [llength $found] gates between latch_enable and LATCH" }
        return [lindex $found 0]
    }

    # 1 when the pin sees CLK upright, 0 when inverted
    proc clock_sense {pin} {
        set upright 1
        while 1 {
            set net [get_nets -of_objects $pin]
            if {[llength [get_ports -quiet -of_objects $net]]} { return $upright }
            set driver [get_pins -of_objects $net -filter "direction == output"]
            set inputs [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction == input"]
            if {[llength $inputs] != 1} { error "[get_full_name $driver] on the LATCH clock path has [llength $inputs] inputs" }
            switch [get_property [get_timing_edges -from $inputs -to $driver] sense] {
                positive_unate {}
                negative_unate { set upright [expr {!$upright}] }
                default { error "[get_full_name $driver] is not unate" }
            }
            set pin $inputs
        }
    }
}

# The gate cannot be inferred as a clock gate, because OpenSTA infers one only
# where the gated clock reaches a register, so we check it as data to data:
# latch_enable must settle before CLK falls at the gate and hold until CLK has
# risen there. The multicycle paths pair the edges as a clock gate does.
lassign [eiscap::latch_gate_pins] latch_enable_pin latch_clock_pin
if {[eiscap::clock_sense $latch_clock_pin]} {
    set_data_check -fall_from $latch_clock_pin -to $latch_enable_pin -setup 0.0
    set_data_check -rise_from $latch_clock_pin -to $latch_enable_pin -hold 0.0
} else {
    set_data_check -rise_from $latch_clock_pin -to $latch_enable_pin -setup 0.0
    set_data_check -fall_from $latch_clock_pin -to $latch_enable_pin -hold 0.0
}
set_multicycle_path -setup 1 -to $latch_enable_pin
set_multicycle_path -hold -1 -to $latch_enable_pin
