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
  # and a ramp of about 16 conversions a code from below code 0 to above code 127
  variable sine {mode sine conversions 1024 skip 32 cycles 29 amplitude 18e-9}
  variable ramp {mode ramp conversions 2100 skip 8}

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
  set arguments [list +params=$parameters +out=$path]
  dict for {key value} $settings {
    lappend arguments +$key=$value
  }
  if {[catch {exec vvp -n $program {*}$arguments > [file join $folder $name.log] 2>@1}]} {
    error "model record $name failed, see [file join $folder $name.log]"
  }
  return [record::read $path]
}

proc model::figures {program parameters} {
  variable sine
  variable ramp
  set sine_record [record $program $parameters sine $sine]
  set ramp_record [record $program $parameters ramp $ramp]
  set linearity [record::linearity [dict get $ramp_record codes]]
  return [dict create \
    sndr_db [record::sndr [dict get $sine_record codes] [dict get $sine cycles]] \
    lost_conversions [dict get $sine_record lost] \
    dnl_lsb [dict get $linearity dnl_lsb] \
    inl_lsb [dict get $linearity inl_lsb]]
}

# the characterised values that set the figures, in the units of the datasheet
proc model::parameter_figures {parameters} {
  set values [characterise::read_params $parameters]
  set figures {}
  foreach {name scale unit} {
    i_up 1e9 na i_down 1e9 na c_node 1e12 pf c_hold 1e12 pf vos 1e3 mv noise_rms 1e6 uv
    leak_node 1e12 pa leak_hold 1e12 pa r_th 1e-6 mohm r_on 1e-3 kohm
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

# the transistor conversion at one current, its header carrying that current
proc model::transistor_code {folder current} {
  variable root
  set header [file join $folder header_$current.spice]
  set channel [open $header w]
  puts $channel [rerun::read_file $::env(SIGNOFF_HEADER)]
  puts $channel ".param iin=$current"
  close $channel
  set template [rerun::read_file [file join $root benches/conversion.sp]]
  set runner [list rerun::ngspice $folder $template $header conversion_$current clock_edge 5n conversion.txt]
  set result [rerun::attempts $runner {5n 6n 7n 8n} figures::conversion]
  return [list [dict get $result code] [dict get $result reruns]]
}

# the model's first conversion after reset, as the transistor bench reads it
proc model::model_code {program parameters current} {
  set result [record $program $parameters dc_$current [dict create mode dc level $current conversions 1 skip 0]]
  return [lindex [dict get $result codes] 0]
}

proc model::agreement {} {
  variable agreement_currents
  lassign [prepare] folder parameters program
  set figures {}
  set worst 0
  set reruns 0
  foreach current $agreement_currents {
    lassign [transistor_code $folder $current] transistor extra
    set modelled [model_code $program $parameters $current]
    set difference [expr {$modelled - $transistor}]
    if {abs($difference) > abs($worst)} {
      set worst $difference
    }
    set label [expr {$current < 0 ? "negative" : ($current > 0 ? "positive" : "zero")}]
    dict set figures transistor_code_$label $transistor
    dict set figures model_code_$label $modelled
    incr reruns $extra
  }
  figures::print [dict merge [dict create diff_lsb [expr {abs($worst)}] diff_signed_lsb $worst reruns $reruns] $figures]
}

# longer records than the bench holds: a ramp of 64 conversions a code, sines at three
# frequencies and three amplitudes, and the search alone on ideal blocks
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

  # the plots' files
  if {![info exists ::env(SIGNOFF_CORNER)]} {
    error "SIGNOFF_CORNER is not set"
  }
  set corner "# corner = $::env(SIGNOFF_CORNER)"
  set channel [open [file join $folder model_ramp.txt] w]
  puts $channel $corner
  puts $channel "# input_na code, model ramp of 64 conversions a code on blocks characterised in the same run"
  foreach input [dict get $ramp inputs] code [dict get $ramp codes] {
    puts $channel "$input $code"
  }
  close $channel
  set channel [open [file join $folder model_linearity.txt] w]
  puts $channel $corner
  puts $channel "# code dnl_lsb inl_lsb, from the model ramp of 64 conversions a code"
  set code 1
  foreach step [dict get $linearity dnl] level [dict get $linearity inl] {
    puts $channel [format "%d %.4f %.4f" $code $step $level]
    incr code
  }
  close $channel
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
  set commands {model model::bench agreement model::agreement records model::records}
  if {[llength $argv] != 1 || ![dict exists $commands [lindex $argv 0]]} {
    puts stderr "usage: model.tcl model|agreement|records"
    exit 1
  }
  if {[catch {[dict get $commands [lindex $argv 0]]} message]} {
    puts stderr "model: $message"
    exit 1
  }
}
