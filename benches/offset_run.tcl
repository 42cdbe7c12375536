#!/usr/bin/env tclsh
# one mismatch sample of benches/offset.sp, run by the sign-off tool as a command bench

source [file join [file dirname [file normalize [info script]]] measure offset.tcl]

namespace eval offset_run {
  variable root [file dirname [file dirname [file normalize [info script]]]]
  variable strobe_falls {5n 7n 10n 13n}
  variable stop_pattern {Timestep too small|timestep too small}
}

proc offset_run::read_file {path} {
  if {![file readable $path]} {
    error "$path: missing"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# the header and netlist of the sample take the place of the deck's own includes
proc offset_run::deck {template header netlist strobe_fall} {
  variable root
  set lines [split $template "\n"]
  set body {}
  set found 0
  foreach line [lrange $lines 1 end] {
    if {[regexp {^\.include\s+\$PDK_ROOT/(\S+)$} $line -> path]} {
      lappend body ".include [file join $::env(PDK_ROOT) $path]"
    } elseif {[regexp {^\.include\s+\$ROOT/(\S+)$} $line -> path]} {
      lappend body ".include [file join $root $path]"
    } elseif {[regexp {^\.param strobe_fall=5n$} $line]} {
      lappend body ".param strobe_fall=$strobe_fall"
      set found 1
    } else {
      lappend body $line
    }
  }
  if {!$found} {
    error "deck has no '.param strobe_fall=5n' line"
  }
  return [join [list [lindex $lines 0] ".include $header" ".include $netlist" {*}$body] "\n"]
}

# an attempt either gives every part of the offset, stops on a time step, or fails
proc offset_run::outcome {log figures} {
  variable stop_pattern
  if {[regexp $stop_pattern $log]} {
    return stopped
  }
  if {[regexp -line {^\s*Error\M.*$} $log message]} {
    error "ngspice: [string trim $message]"
  }
  if {$figures eq ""} {
    error "ngspice wrote no offset.txt"
  }
  return done
}

# a sample that stops on a time step at a strobe fall is run again with a slower fall,
# which leaves its offset as it is but takes Newton's iterations along another path
proc offset_run::sample {runner} {
  variable strobe_falls
  set reruns 0
  foreach strobe_fall $strobe_falls {
    lassign [{*}$runner $strobe_fall] log figures
    if {[outcome $log $figures] eq "done"} {
      set values [figures::read_scalars $figures]
      set result [offset::offset $values]
      foreach {name scale unit} {up 1e9 na down 1e9 na node_leak 1e9 na hold_leak 1e9 na vos 1e3 mv} {
        dict set result ${name}_$unit [expr {$scale * [dict get $values $name]}]
      }
      dict set result reruns $reruns
      return $result
    }
    incr reruns
  }
  error "every one of [llength $strobe_falls] strobe falls stopped on a time step"
}

proc offset_run::ngspice {folder template strobe_fall} {
  set deck [deck $template $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $strobe_fall]
  set name run_fall_[string map {n ns} $strobe_fall]
  set channel [open [file join $folder $name.sp] w]
  puts $channel $deck
  close $channel
  set figures [file join $folder offset.txt]
  file delete $figures
  catch {exec ngspice -b $name.sp >& [file join $folder $name.log] < /dev/null}
  set log [read_file [file join $folder $name.log]]
  if {![file exists $figures]} {
    return [list $log ""]
  }
  return [list $log $figures]
}

proc offset_run::main {} {
  variable root
  foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists ::env($name)]} {
      error "$name is not set"
    }
  }
  set folder $::env(SIGNOFF_DIR)
  set template [read_file [file join $root benches offset.sp]]
  cd $folder
  figures::print [sample [list offset_run::ngspice $folder $template]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
  if {[catch {offset_run::main} message]} {
    puts stderr "offset_run: $message"
    exit 1
  }
}
