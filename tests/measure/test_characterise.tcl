package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here .. cases]
source [file join $here .. .. benches model characterise.tcl]

proc case {name} {
  return [file join $::cases $name]
}

proc near {value expected tolerance} {
  expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# a spectrum of 20 points a decade from 1 kHz to 10 GHz, its power density given by a script
proc spectrum {power} {
  set frequencies {}
  set densities {}
  for {set point 0} {$point <= 140} {incr point} {
    set frequency [expr {1e3 * 10 ** ($point / 20.0)}]
    lappend frequencies $frequency
    lappend densities [expr {sqrt([apply [list f [list expr $power]] $frequency])}]
  }
  return [list $frequencies $densities]
}

# probe capacitance
test capacitance-known {0.2 pC in and out over a 20 mV swing is 10 pF} -body {
  format %.4g [characterise::capacitance 0 0.02 0 1e-13]
} -result 5e-12

test capacitance-drift {a steady drift of 0.5 mV in each half cancels} -body {
  format %.4g [characterise::capacitance 0.001 0.0215 0.002 1e-13]
} -result 5e-12

test capacitance-reversed {a probe that moves the node the wrong way fails} -body {
  characterise::capacitance 0 -0.02 0 1e-13
} -returnCodes error -match glob -result {probe swing of -0.04 V, not positive}

# charge per dpm edge, q = q0 + csw (V_dump - V_node)
test transition-known {charges with the node 75 mV above and below the dump} -body {
  lassign [characterise::transition 0.448e-15 -0.075 0.702e-15 0.075] q0 csw
  list [format %.4g $q0] [format %.4g $csw]
} -result {5.75e-16 1.693e-15}

test transition-uneven {levels that are not symmetric about the dump} -body {
  lassign [characterise::transition -0.685e-15 -0.0633 -0.479e-15 0.0867] q0 csw
  list [format %.4g $q0] [format %.4g $csw]
} -result {-5.981e-16 1.373e-15}

test transition-swapped {a charge that grows with the node above the dump gives a negative csw} -body {
  lassign [characterise::transition 0.702e-15 -0.075 0.448e-15 0.075] q0 csw
  list [format %.4g $q0] [format %.4g $csw]
} -result {5.75e-16 -1.693e-15}

test transition-same-level {two runs at one level fail} -body {
  characterise::transition 0.448e-15 0.075 0.702e-15 0.0752
} -returnCodes error -match glob -result {*too close}

# divider
test thevenin-known {26.4 mV for 40 nA either way is 660 kohm} -body {
  lassign [characterise::thevenin 0.571915 0.598333 0.624751 40e-9] level resistance
  list $level [format %.5g $resistance]
} -result {0.598333 6.6045e+05}

test thevenin-reversed {vmid falling with current into it fails} -body {
  characterise::thevenin 0.624751 0.598333 0.571915 40e-9
} -returnCodes error -match glob -result {Thevenin resistance is -6.60*e+05, not positive}

test slope-known {a source current that falls 2 pA over 0.2 V} -body {
  format %.4g [characterise::slope 2.0124e-8 2.0122e-8 0.1]
} -result -1e-11

# noise integration
test noise-white {10 nV/sqrt(Hz) to 50 MHz is 70.7 uV} -body {
  lassign [spectrum {1e-16}] frequencies densities
  near [characterise::noise_rms $frequencies $densities 1e3 5e7] [expr {sqrt(1e-16 * (5e7 - 1e3))}] 1e-9
} -result 1

test noise-white-bandwidth {twice the bandwidth gives sqrt(2) times the rms} -body {
  lassign [spectrum {1e-16}] frequencies densities
  near [characterise::noise_rms $frequencies $densities 1e3 1e8] [expr {sqrt(1e-16 * (1e8 - 1e3))}] 1e-9
} -result 1

test noise-flicker {1e-12/f V^2/Hz from 1 kHz to 50 MHz} -body {
  lassign [spectrum {1e-12 / $f}] frequencies densities
  near [characterise::noise_rms $frequencies $densities 1e3 5e7] [expr {sqrt(1e-12 * log(5e4))}] 1e-9
} -result 1

test noise-floor {a floor between points starts the integral there} -body {
  lassign [spectrum {1e-12 / $f}] frequencies densities
  near [characterise::noise_rms $frequencies $densities 2.5e3 1e7] [expr {sqrt(1e-12 * log(4e3))}] 1e-9
} -result 1

test noise-density {the density between points, on log scales} -body {
  lassign [spectrum {1e-12 / $f}] frequencies densities
  near [characterise::density_at $frequencies $densities 5e7] [expr {sqrt(1e-12 / 5e7)}] 1e-9
} -result 1

test noise-above {a bandwidth beyond the spectrum fails} -body {
  lassign [spectrum {1e-16}] frequencies densities
  characterise::noise_rms $frequencies $densities 1e3 2e10
} -returnCodes error -match glob -result {*does not cover*}

test noise-below-floor {a bandwidth under the floor fails} -body {
  lassign [spectrum {1e-16}] frequencies densities
  characterise::noise_rms $frequencies $densities 1e3 5e2
} -returnCodes error -match glob -result {*is not above*}

test noise-order {frequencies out of order fail} -body {
  characterise::noise_rms {1e3 1e6 1e5 1e9} {1e-8 1e-8 1e-8 1e-8} 1e3 1e7
} -returnCodes error -match glob -result {*do not rise at 100000 Hz}

test noise-negative {a negative density fails} -body {
  characterise::noise_rms {1e3 1e6 1e9} {1e-8 -1e-8 1e-8} 1e3 1e7
} -returnCodes error -match glob -result {noise density is -1e-08, not positive}

test spectrum-file {wrdata's two columns} -body {
  lassign [characterise::read_spectrum [case model_noise_white.wave]] frequencies densities
  list [llength $frequencies] [format %.4g [characterise::noise_rms $frequencies $densities 1e3 1e8]]
} -result {3 0.0001}

test spectrum-short {a line with one value fails} -body {
  characterise::read_spectrum [case model_noise_short.wave]
} -returnCodes error -match glob -result {*line 3 has 1 values, not 2}

# figures of the decks
proc node_values {} {
  dict create switch_resistance 2267 node_origin 0.599 node_start 0 node_end 3e-6 node_mean 0 \
    node_before 0 node_high 0.02 node_low 0 hold_start 0 hold_end -1e-6 hold_before 0 \
    hold_high 0.025 hold_low 0 drift_time 1e-5 probe_charge 2e-13 flip 1e-10 \
    resolution 4.6875e-11 span 6e-9 window 8e-6 floating 8.12e-6 supply 1.2
}

# 3 pA drift into the node, 1 pA of it from the sensor 1 mV below its return; the hold falls
test node-known {capacitance, leakage and offset of a known run} -body {
  set figures [characterise::node [node_values] 0.6 1e9]
  lmap name {node_capacitance c_hold leak_node leak_hold vos r_on} {
    format %.5g [dict get $figures $name]
  }
} -result {1e-11 8e-12 -2e-12 8e-13 8.3248e-05 2267}

test node-flip-sign {a negative flip gives a negative offset} -body {
  set values [node_values]
  dict set values node_end 0
  dict set values hold_end 0
  dict set values flip -1e-10
  format %.4g [dict get [characterise::node $values 0.6 1e9] vos]
} -result -8e-05

test node-flip-end {a flip at the end of the search range fails} -body {
  set values [node_values]
  dict set values flip [expr {-6e-9 + 2.34375e-11}]
  characterise::node $values 0.6 1e9
} -returnCodes error -match glob -result {*end of the search range}

test node-missing {a missing value fails} -body {
  set values [node_values]
  dict unset values flip
  characterise::node $values 0.6 1e9
} -returnCodes error -match glob -result {node: no value for flip}

proc dac_values {} {
  dict create up_low 2.0124e-8 up_mid 2.0123e-8 up_high 2.0122e-8 \
    down_low 2.0112e-8 down_mid 2.0116e-8 down_high 2.0120e-8 \
    node_port_up 3.8e-15 node_port_down 4.0e-15 dump_port_up 2.9e-15 dump_port_down 3.5e-15 \
    rise_above 0.448e-15 fall_above -0.651e-15 rise_below 0.702e-15 fall_below -0.480e-15 \
    rise_above_level -0.075 fall_above_level -0.075 rise_below_level 0.075 fall_below_level 0.075 \
    swing 0.1 supply 1.2
}

test dac-known {currents, slopes and edges} -body {
  set figures [characterise::dac [dac_values]]
  lmap name {i_up i_down slope_up slope_down q0_rise csw_rise q0_fall csw_fall node_port dump_port} {
    format %.4g [dict get $figures $name]
  }
} -result {2.012e-08 2.012e-08 -1e-11 4e-11 5.75e-16 1.693e-15 -5.655e-16 1.14e-15 3.9e-15 3.2e-15}

test dac-sink-sign {a sink current read with the wrong sign fails} -body {
  set values [dac_values]
  dict set values down_mid -2.0116e-8
  characterise::dac $values
} -returnCodes error -match glob -result {sink current is -2.012e-08, not positive}

proc midrail_values {} {
  dict create mid_low 0.571915 mid_zero 0.598333 mid_high 0.624751 mid_capacitance 1.0048e-11 \
    mid_conductance_clamp 2e-6 load 40e-9 return_level 0.6 sensor_resistance 1e9 supply 1.2
}

proc noise_values {} {
  dict create strobe_mid 2.0e-8 latch_start 2.5e-8 drain_level 1.02 drain_current -6e-6 \
    drain_split 0 supply 1.2
}

test noise-figures {5 ns of integration gives 100 MHz and 100 uV at 10 nV/sqrt(Hz)} -body {
  lassign [spectrum {1e-16}] frequencies densities
  set figures [characterise::noise [noise_values] $frequencies $densities]
  list [format %.4g [dict get $figures noise_bandwidth]] [near [dict get $figures noise_rms] 1e-4 1e-4] \
    [format %.4g [dict get $figures noise_density]]
} -result {1e+08 1 1e-08}

test noise-drains-free {drains that carry no current were not held, which fails} -body {
  lassign [spectrum {1e-16}] frequencies densities
  set values [noise_values]
  dict set values drain_current 1e-12
  characterise::noise $values $frequencies $densities
} -returnCodes error -match glob -result {*drains are not held}

test noise-no-latch {a latch that starts before the strobe fails} -body {
  lassign [spectrum {1e-16}] frequencies densities
  set values [noise_values]
  dict set values latch_start 1.9e-8
  characterise::noise $values $frequencies $densities
} -returnCodes error -match glob -result {integration time is -1e-09, not positive}

proc all_figures {} {
  lassign [spectrum {1e-16}] frequencies densities
  set midrail [characterise::midrail [midrail_values]]
  list $midrail [characterise::dac [dac_values]] [characterise::node [node_values] 0.6 1e9] \
    [characterise::noise [noise_values] $frequencies $densities]
}

test parameters-sums {node and vmid capacitance take the dac's ports} -body {
  set values [characterise::parameters {*}[all_figures]]
  list [format %.6g [dict get $values c_node]] [format %.6g [dict get $values c_mid]] \
    [format %.5g [dict get $values r_th]] [format %.5g [dict get $values r_th_clamp]] [dict size $values]
} -result {1.00039e-11 1.00512e-11 6.6045e+05 5e+05 22}

test midrail-clamp-no-conductance {a mid-rail deck without its clamped conductance fails} -body {
  set values [midrail_values]
  dict unset values mid_conductance_clamp
  characterise::midrail $values
} -returnCodes error -match glob -result {midrail: no value for mid_conductance_clamp}

test midrail-clamp-negative {a clamped conductance read with the wrong sign fails} -body {
  set values [midrail_values]
  dict set values mid_conductance_clamp -2e-6
  characterise::midrail $values
} -returnCodes error -match glob -result {clamped vmid conductance is*not positive}

test parameters-supply {decks run at different supplies fail} -body {
  lassign [all_figures] midrail dac node noise
  dict set node vdd 1.0
  characterise::parameters $midrail $dac $node $noise
} -returnCodes error -match glob -result {node deck ran at 1.0 V*}

test check-capacitance {a hold capacitance of zero fails} -body {
  set values [characterise::read_params [case model_params_good.txt]]
  dict set values c_hold 0
  characterise::check $values
} -returnCodes error -match glob -result {c_hold = 0 F lies outside*}

test check-divider {a divider at the rail fails} -body {
  set values [characterise::read_params [case model_params_good.txt]]
  dict set values v_div 1.2
  characterise::check $values
} -returnCodes error -match glob -result {v_div = 1.2 V lies outside*}

# parameter file
set scratch [file join /tmp characterise-test-[pid]]

test params-good {a good file gives every name} -body {
  set values [characterise::read_params [case model_params_good.txt]]
  list [dict size $values] [dict get $values vdd] [format %.4g [dict get $values c_node]]
} -result {22 1.2 1.008e-11}

test params-round-trip {the writer's file reads back the same values} -setup {
  file mkdir $scratch
} -body {
  set values [characterise::read_params [case model_params_good.txt]]
  set path [characterise::write_params [file join $scratch model_params.txt] $values {{corner tt}}]
  set back [characterise::read_params $path]
  set differ {}
  dict for {name value} $values {
    if {abs([dict get $back $name] - $value) > 1e-9 * abs($value)} {
      lappend differ $name
    }
  }
  set differ
} -cleanup {
  file delete -force $scratch
} -result {}

test params-missing {a file without vos fails} -body {
  characterise::read_params [case model_params_no_vos.txt]
} -returnCodes error -match glob -result {*no value for vos}

test params-garbled {a value with a unit fails} -body {
  characterise::read_params [case model_params_garbled.txt]
} -returnCodes error -match glob -result {*line 12 unparsed: 'c_node = 10.08 pF'}

test params-twice {a name given twice fails} -setup {
  file mkdir $scratch
  file copy [case model_params_good.txt] [file join $scratch twice.txt]
  set channel [open [file join $scratch twice.txt] a]
  puts $channel "r_on = 2267"
  close $channel
} -body {
  characterise::read_params [file join $scratch twice.txt]
} -cleanup {
  file delete -force $scratch
} -returnCodes error -match glob -result {*gives r_on a second time}

test params-unknown {a name that is no parameter fails} -setup {
  file mkdir $scratch
  file copy [case model_params_good.txt] [file join $scratch unknown.txt]
  set channel [open [file join $scratch unknown.txt] a]
  puts $channel "r_off = 1e9"
  close $channel
} -body {
  characterise::read_params [file join $scratch unknown.txt]
} -cleanup {
  file delete -force $scratch
} -returnCodes error -match glob -result {*names no parameter: r_off}

test params-not-finite {a value that is not finite fails} -setup {
  file mkdir $scratch
  set channel [open [file join $scratch nan.txt] w]
  puts -nonewline $channel [string map {"vos = -0.000107670123" "vos = nan"} [rerun::read_file [case model_params_good.txt]]]
  close $channel
} -body {
  characterise::read_params [file join $scratch nan.txt]
} -cleanup {
  file delete -force $scratch
} -returnCodes error -match glob -result {*line 24, vos: 'nan' is not finite}

test params-absent {a missing file fails} -body {
  characterise::read_params [file join $scratch none.txt]
} -returnCodes error -match glob -result {*none.txt: missing}

# results and logs of a run
test results-plots {the plot's name before a vector is dropped} -setup {
  file mkdir $scratch
  set channel [open [file join $scratch node.txt] w]
  puts $channel "tran1.flip = -1.377977000e-10\nconst.window = 8.0000000000e-06"
  close $channel
} -body {
  characterise::read_results [file join $scratch node.txt]
} -cleanup {
  file delete -force $scratch
} -result {flip -1.377977e-10 window 8e-6}

test outcome-stopped {a stop on a time step asks for a rerun} -body {
  characterise::outcome "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05" ""
} -result stopped

test outcome-measure {a failed measure fails} -body {
  characterise::outcome " meas tran latch_fall when latch_mean=1.08 fall=1 failed!" "node.txt"
} -returnCodes error -match glob -result {ngspice: meas tran latch_fall*}

test outcome-vector {a vector that no analysis made fails} -body {
  characterise::outcome "Warning from checkvalid: vector r_on is not available or has zero length." "node.txt"
} -returnCodes error -match glob -result {ngspice: Warning from checkvalid*}

test outcome-operating-point {an operating point left to the transient fallback fails} -body {
  characterise::outcome "Warning: source stepping failed\nNote: Transient op started" "midrail.txt"
} -returnCodes error -match glob -result {ngspice: Warning: source stepping failed}

test outcome-done {a clean log with results is done} -body {
  characterise::outcome "No. of Data Rows : 141" "noise.txt"
} -result done

test outcome-no-results {a clean log without results fails} -body {
  characterise::outcome "No. of Data Rows : 141" ""
} -returnCodes error -match glob -result {ngspice wrote no figures}

test run-no-header {a run without the corner's header fails} -setup {
  set saved [array get ::env SIGNOFF_HEADER]
  unset -nocomplain ::env(SIGNOFF_HEADER)
} -body {
  characterise::run $scratch
} -cleanup {
  array set ::env $saved
} -returnCodes error -result {SIGNOFF_HEADER is not set}

set failures $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failures > 0}]
