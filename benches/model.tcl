#!/usr/bin/env tclsh
# the real-number model at the bench's corner, on block parameters characterised in the
# same run, and its agreement with the transistor conversion

set bench_folder [file dirname [file normalize [info script]]]
source [file join $bench_folder rerun.tcl]
source [file join $bench_folder measure record.tcl]
source [file join $bench_folder model characterise.tcl]

namespace eval model {
  variable root [file dirname [file dirname [file normalize [info script]]]]
  variable sources {rtl/necia_ctrl.sv model/necia_model.sv model/model_record.sv}

  # a coherent sine nearest 30 Hz at 90 % of full scale, clear of the search's lock-in,
  # a ramp of about 16 conversions a code from below code 0 to above code 127, and the
  # same ramp read with sleep between readings
  variable sine {mode sine conversions 1024 skip 32 cycles 29 amplitude 18e-9}
  variable ramp {mode ramp conversions 2100 skip 8}
  variable single {mode single conversions 2100 skip 0}

  variable agreement_currents {-1.5e-8 0.0 1.5e-8}
}

proc model::compile {folder} {
  variable root
  set paths {}
  foreach source $model::sources {
    lappend paths [file join $root $source]
  }
  set program [file join $folder model_record]
  if {[catch {exec iverilog -g2012 -o $program {*}$paths 2>@1} message]} {
    error "iverilog: $message"
  }
  return $program
}

# one record of the model; vvp's own failure, a parameter file it refused among them, fails
proc model::record {program parameters name settings} {
  set folder [file dirname $program]
  set path [file join $folder $name.txt]
  file delete $path
  set arguments [list +params=$parameters +out=$path +strobes=[file join $folder $name.strobes]]
  dict for {key value} $settings {
    lappend arguments +$key=$value
  }
  if {[catch {exec vvp -n $program {*}$arguments > [file join $folder $name.log] 2>@1}]} {
    error "model record $name failed, see [file join $folder $name.log]"
  }
  return [record::read $path]
}

# A code width is counted in conversions, so a dnl figure is known to one conversion in the
# mean count a code, which is printed as its resolution
proc model::figures {program parameters} {
  variable sine
  variable ramp
  variable single
  set sine_record [record $program $parameters sine $sine]
  set ramp_record [record $program $parameters ramp $ramp]
  set single_record [record $program $parameters single $single]
  set linearity [record::linearity [dict get $ramp_record codes]]
  set single_linearity [record::linearity [dict get $single_record codes]]
  return [dict create \
    sndr_db [record::sndr [dict get $sine_record codes] [dict get $sine cycles]] \
    lost_conversions [dict get $sine_record lost] \
    dnl_lsb [dict get $linearity dnl_lsb] \
    inl_lsb [dict get $linearity inl_lsb] \
    dnl_resolution_lsb [expr {1.0 / [dict get $linearity per_code]}] \
    dnl_single_shot_lsb [dict get $single_linearity dnl_lsb] \
    inl_single_shot_lsb [dict get $single_linearity inl_lsb] \
    single_shot_resolution_lsb [expr {1.0 / [dict get $single_linearity per_code]}] \
    lost_single_shot [dict get $single_record lost]]
}

# the characterised values that set the figures, in the units of the datasheet
proc model::parameter_figures {parameters} {
  set values [characterise::read_params $parameters]
  set figures {}
  foreach {name scale unit} {
    i_up 1e9 na i_down 1e9 na c_node 1e12 pf c_hold 1e12 pf vos 1e3 mv noise_rms 1e6 uv
    leak_node 1e12 pa leak_hold 1e12 pa r_th 1e-6 mohm r_th_clamp 1e-6 mohm r_on 1e-3 kohm
  } {
    dict set figures ${name}_$unit [expr {$scale * [dict get $values $name]}]
  }
  return $figures
}

proc model::environment {} {
  foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists ::env($name)]} {
      error "$name is not set"
    }
  }
  return $::env(SIGNOFF_DIR)
}

# the run folder, the blocks characterised in it and the model compiled there
proc model::prepare {} {
  set folder [environment]
  cd $folder
  return [list $folder [characterise::run $folder] [compile $folder]]
}

proc model::bench {} {
  lassign [prepare] folder parameters program
  figures::print [dict merge [figures $program $parameters] [parameter_figures $parameters]]
}

# The transistor conversion, its header carrying the node capacitance characterised in the same
# run and, for the agreement, the current. The figures are the conversion's and its trials'
proc model::transistor {folder name parameters {current {}}} {
  variable root
  set header [file join $folder header_$name.spice]
  set channel [open $header w]
  puts $channel [rerun::read_file $::env(SIGNOFF_HEADER)]
  if {$current ne ""} {
    puts $channel ".param iin=$current"
  }
  puts $channel ".param node_capacitance=[dict get [characterise::read_params $parameters] c_node]"
  close $channel
  set template [rerun::read_file [file join $root benches/conversion.sp]]
  set runner [list rerun::ngspice $folder $template $header conversion_$name clock_edge 5n conversion.txt]
  return [rerun::attempts $runner {5n 6n 7n 8n} model::conversion_figures]
}

proc model::conversion_figures {values} {
  set result [figures::conversion $values]
  return [dict merge $result [figures::trials $values [dict get $result code]] \
    [figures::kickback $values] [figures::reading $values]]
}

# the conversion bench: one conversion at the bench's current on the corner's own node capacitance
proc model::conversion {} {
  set folder [environment]
  cd $folder
  set parameters [characterise::run $folder]
  figures::print [transistor $folder bench $parameters]
}

# the model's first conversion after reset, as the transistor bench reads it, with the
# residue of its last trial
proc model::model_conversion {program parameters current} {
  set result [record $program $parameters dc_$current [dict create mode dc level $current conversions 1 skip 0]]
  return [list [lindex [dict get $result codes] 0] [dict get $result settings residue_v]]
}

# the analog error of a code from its last trial's residue, as figures::conversion takes it
proc model::analog_error {code residue capacitance current} {
  return [expr {[figures::analog_code $code $residue $capacitance] - ($figures::midcode + $current / $figures::lsb)}]
}

proc model::agreement {} {
  variable agreement_currents
  lassign [prepare] folder parameters program
  set capacitance [dict get [characterise::read_params $parameters] c_node]
  set figures {}
  set worst 0
  set worst_analog 0
  set reruns 0
  foreach current $agreement_currents {
    set label [expr {$current < 0 ? "negative" : ($current > 0 ? "positive" : "zero")}]
    set transistor [transistor $folder $label $parameters $current]
    lassign [model_conversion $program $parameters $current] modelled residue
    set difference [expr {$modelled - [dict get $transistor code]}]
    if {abs($difference) > abs($worst)} {
      set worst $difference
    }
    set analog [analog_error $modelled $residue $capacitance $current]
    set analog_difference [expr {$analog - [dict get $transistor analog_error_lsb]}]
    if {abs($analog_difference) > abs($worst_analog)} {
      set worst_analog $analog_difference
    }
    dict set figures transistor_code_$label [dict get $transistor code]
    dict set figures model_code_$label $modelled
    dict set figures transistor_analog_$label [dict get $transistor analog_error_lsb]
    dict set figures model_analog_$label $analog
    incr reruns [dict get $transistor reruns]
  }
  figures::print [dict merge [dict create diff_lsb [expr {abs($worst)}] diff_signed_lsb $worst \
    analog_diff_lsb $worst_analog reruns $reruns] $figures]
}

proc model::write_ramp {path corner record what} {
  set channel [open $path w]
  puts $channel $corner
  puts $channel "# input_na code, $what on blocks characterised in the same run"
  foreach input [dict get $record inputs] code [dict get $record codes] {
    puts $channel "$input $code"
  }
  close $channel
}

proc model::write_linearity {path corner linearity what} {
  set channel [open $path w]
  puts $channel $corner
  puts $channel "# code dnl_lsb inl_lsb, from $what"
  set code 1
  foreach step [dict get $linearity dnl] level [dict get $linearity inl] {
    puts $channel [format "%d %.4f %.4f" $code $step $level]
    incr code
  }
  close $channel
}

# longer records than the bench holds: a ramp of 64 conversions a code, read continuously and
# with sleep between readings, sines at three frequencies and three amplitudes, and the search
# alone on ideal blocks
proc model::records {} {
  variable root
  lassign [prepare] folder parameters program
  set ideal [file join $root model ideal_blocks.txt]
  set figures {}
  set sines {
    sine_f3 {cycles 3 amplitude 18e-9} sine_f10 {cycles 10 amplitude 18e-9}
    sine_f30 {cycles 29 amplitude 18e-9} sine_a50 {cycles 29 amplitude 10e-9}
    sine_a10 {cycles 29 amplitude 2e-9}
  }
  dict for {name settings} $sines {
    set result [record $program $parameters $name [dict merge {mode sine conversions 1024 skip 32} $settings]]
    dict set figures ${name}_sndr_db [record::sndr [dict get $result codes] [dict get $settings cycles]]
    dict set figures ${name}_lost [dict get $result lost]
  }
  set result [record $program $ideal sine_ideal {mode sine conversions 1024 skip 32 cycles 29 amplitude 18e-9}]
  dict set figures sine_ideal_sndr_db [record::sndr [dict get $result codes] 29]
  dict set figures sine_ideal_lost [dict get $result lost]

  set ramp [record $program $parameters ramp_fine {mode ramp conversions 8400 skip 8}]
  set linearity [record::linearity [dict get $ramp codes]]
  dict set figures dnl_lsb [dict get $linearity dnl_lsb]
  dict set figures inl_lsb [dict get $linearity inl_lsb]
  set single [record $program $parameters single_fine {mode single conversions 8400 skip 0}]
  set single_linearity [record::linearity [dict get $single codes]]
  dict set figures dnl_single_shot_lsb [dict get $single_linearity dnl_lsb]
  dict set figures inl_single_shot_lsb [dict get $single_linearity inl_lsb]
  dict set figures lost_single_shot [dict get $single lost]

  # the plots' files
  if {![info exists ::env(SIGNOFF_CORNER)]} {
    error "SIGNOFF_CORNER is not set"
  }
  set corner "# corner = $::env(SIGNOFF_CORNER)"
  write_ramp [file join $folder model_ramp.txt] $corner $ramp "model ramp of 64 conversions a code"
  write_linearity [file join $folder model_linearity.txt] $corner $linearity "the model ramp of 64 conversions a code"
  write_ramp [file join $folder model_single_ramp.txt] $corner $single \
    "model ramp of 64 readings a code, each the first conversion after wake-up"
  write_linearity [file join $folder model_single_linearity.txt] $corner $single_linearity \
    "the model ramp of 64 readings a code with sleep between readings"
  set sine [record::read [file join $folder sine_f30.txt]]
  set channel [open [file join $folder model_sine.txt] w]
  puts $channel $corner
  puts $channel "# frequency_hz = [dict get $sine settings frequency_hz]"
  puts $channel "# sample_rate_hz = [dict get $sine settings sample_rate_hz]"
  puts $channel "# sndr_db = [format %.2f [dict get $figures sine_f30_sndr_db]]"
  set index 0
  foreach code [dict get $sine codes] {
    puts $channel "$index $code"
    incr index
  }
  close $channel
  figures::print [dict merge $figures [parameter_figures $parameters]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
  set commands {model model::bench agreement model::agreement records model::records conversion model::conversion}
  if {[llength $argv] != 1 || ![dict exists $commands [lindex $argv 0]]} {
    puts stderr "usage: model.tcl model|agreement|records|conversion"
    exit 1
  }
  if {[catch {[dict get $commands [lindex $argv 0]]} message]} {
    puts stderr "model: $message"
    exit 1
  }
}
