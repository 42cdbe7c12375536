source /opt/signoff/sdc.tcl

# clock, propagated once the tree is built
set period 1000.0

create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every input comes through an sg13g2_buf_1 of necia_core
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# loads: one sg13g2_buf_1 input (2.5 fF at most) and 5 fF of wire; pd and clamp
# also feed the sg13g2_inv_1 (3.1 fF) that makes their complement; 10 fF at the host
set_load 0.0075 [get_ports {dpm strobe iref_en}]
set_load 0.0106 [get_ports {pd clamp}]
set_load 0.010 [get_ports {code[*] valid ready}]

# port budgets count from the registers' mean clock arrival, which is the clock
# itself until the tree is built
set outside [at_mean_arrival clk]

# comp is launched by the strobe, whose 20 ns budget comes first, and the
# comparator may take 450 ns to decide; it is captured on the falling edge
set_input_delay {*}$outside -max 470.0 [get_ports comp]
set_input_delay {*}$outside -min 0.0 [get_ports comp]

# the host launches rst_n and sleep from its own registers on the rising edge and
# is given half the period; their release is timed for recovery and removal here
set_input_delay {*}$outside -max 500.0 [get_ports {rst_n sleep}]
set_input_delay {*}$outside -min 0.0 [get_ports {rst_n sleep}]

# rst_n and sleep clear the registers without a clock, so paths through those
# clears are cut; only the release into the registers' reset pins is timed
set_false_path -from [get_ports {rst_n sleep}] -through [all_registers -output_pins]

# the analog blocks count their windows from the clock edges, and 20 ns moves a
# 128 us window by 0.02 %; clamp, strobe and dpm change on both edges, so each
# output is held to 20 ns after either edge
set settle 20.0
set analog_outputs [get_ports {pd clamp dpm strobe iref_en}]
set_output_delay {*}$outside -max [expr {$period / 2 - $settle}] $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs
set_output_delay {*}$outside -clock_fall -add_delay -max [expr {$period / 2 - $settle}] $analog_outputs
set_output_delay {*}$outside -clock_fall -add_delay -min 0.0 $analog_outputs

# the host samples code, valid and ready on the rising edge and is given half the period
set_output_delay {*}$outside -max 500.0 [get_ports {code[*] valid ready}]
set_output_delay {*}$outside -min 0.0 [get_ports {code[*] valid ready}]
