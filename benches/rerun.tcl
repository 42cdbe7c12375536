#!/usr/bin/env tclsh
# a deck run by the sign-off tool as a command bench, run again when ngspice stops on a time step

source [file join [file dirname [file normalize [info script]]] measure offset.tcl]

# Each bench names the parameter whose line is replaced on a rerun and the values tried in
# turn. Neither the strobe's fall, which comes after the decision and before the clamp, nor
# the clock's edges, which move every logic edge together, can change a figure, but they take
# Newton's iterations along another path through the edge where a run stopped.
namespace eval rerun {
  variable root [file dirname [file dirname [file normalize [info script]]]]
  variable stop_pattern {[Tt]imestep too small}
  variable benches {
    offset {
      deck benches/offset.sp output offset.txt figures rerun::offset_figures
      parameter strobe_fall values {5n 7n 10n 13n}
    }
    conversion_waves {
      deck benches/records/conversion_waves.sp output conversion.txt figures figures::conversion
      parameter clock_edge values {5n 6n 7n 8n}
    }
    first_trial {
      deck benches/first_trial.sp output first_trial.txt figures figures::first_trial
      parameter clock_edge values {5n 6n 7n 8n}
    }
  }
}

proc rerun::read_file {path} {
  if {![file readable $path]} {
    error "$path: missing"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# the deck's own includes of the project and the kit, written out in place, since ngspice
# reads neither $ROOT nor $PDK_ROOT
proc rerun::expand {text depth} {
  variable root
  if {$depth > 8} {
    error "includes nested deeper than 8"
  }
  set map [list {$ROOT} $root {$PDK_ROOT} $::env(PDK_ROOT)]
  set lines {}
  foreach line [split $text "\n"] {
    if {[regexp {^\.include\s+\$ROOT/(\S+)$} $line -> path]} {
      lappend lines [expand [read_file [file join $root $path]] [expr {$depth + 1}]]
    } else {
      lappend lines [string map $map $line]
    }
  }
  return [join $lines "\n"]
}

# the sample's header and netlist come first, and the named parameter takes its value
proc rerun::deck {template header netlist parameter first value} {
  set lines [split [expand $template 0] "\n"]
  set body {}
  set found 0
  foreach line [lrange $lines 1 end] {
    if {$line eq ".param $parameter=$first"} {
      lappend body ".param $parameter=$value"
      incr found
    } else {
      lappend body $line
    }
  }
  if {$found != 1} {
    error "deck has $found lines '.param $parameter=$first', not one"
  }
  return [join [list [lindex $lines 0] ".include $header" ".include $netlist" {*}$body] "\n"]
}

# an attempt either writes its figures, stops on a time step, or fails
proc rerun::outcome {log figures} {
  variable stop_pattern
  if {[regexp $stop_pattern $log]} {
    return stopped
  }
  if {[regexp -line {^\s*Error\M.*$} $log message]} {
    error "ngspice: [string trim $message]"
  }
  if {$figures eq ""} {
    error "ngspice wrote no figures"
  }
  return done
}

proc rerun::attempts {runner values figures} {
  set reruns 0
  foreach value $values {
    lassign [{*}$runner $value] log output
    if {[outcome $log $output] eq "done"} {
      return [dict merge [{*}$figures [figures::read_scalars $output]] [dict create reruns $reruns]]
    }
    incr reruns
  }
  error "every one of [llength $values] attempts stopped on a time step"
}

proc rerun::offset_figures {values} {
  set result [offset::offset $values]
  foreach {name scale unit} {up 1e9 na down 1e9 na node_leak 1e9 na hold_leak 1e9 na vos 1e3 mv} {
    dict set result ${name}_$unit [expr {$scale * [dict get $values $name]}]
  }
  return $result
}

proc rerun::ngspice {folder template header prefix parameter first output value} {
  set deck [deck $template $header $::env(SIGNOFF_NETLIST) $parameter $first $value]
  set name ${prefix}_${parameter}_$value
  set channel [open [file join $folder $name.sp] w]
  puts $channel $deck
  close $channel
  set written [file join $folder $output]
  file delete $written
  catch {exec ngspice -b $name.sp >& [file join $folder $name.log] < /dev/null}
  set log [read_file [file join $folder $name.log]]
  if {![file exists $written]} {
    return [list $log ""]
  }
  return [list $log $written]
}

proc rerun::main {arguments} {
  variable root
  variable benches
  if {[llength $arguments] != 1 || ![dict exists $benches [lindex $arguments 0]]} {
    error "usage: rerun.tcl [join [dict keys $benches] |]"
  }
  foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists ::env($name)]} {
      error "$name is not set"
    }
  }
  set bench [dict get $benches [lindex $arguments 0]]
  set values [dict get $bench values]
  set template [read_file [file join $root [dict get $bench deck]]]
  set folder $::env(SIGNOFF_DIR)
  cd $folder
  set runner [list rerun::ngspice $folder $template $::env(SIGNOFF_HEADER) run [dict get $bench parameter] \
    [lindex $values 0] [dict get $bench output]]
  figures::print [attempts $runner $values [dict get $bench figures]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
  if {[catch {rerun::main $argv} message]} {
    puts stderr "rerun: $message"
    exit 1
  }
}
