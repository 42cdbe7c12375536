#!/usr/bin/env tclsh
# input-referred offset of the converter from the parts that benches/offset.sp writes in its run folder

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval offset {
  variable trial 128e-6
  variable names {up down node_leak hold_leak vos cnode chold flip resolution range}
}

# signed so that a positive offset raises the code. Hold leakage moves the threshold
# by C_node/C_hold times its own size, and the comparator offset acts over one trial
proc offset::offset {values} {
  variable trial
  variable names
  figures::require $values $names offset
  foreach name $names {
    set $name [dict get $values $name]
  }
  foreach name {up down cnode chold resolution range} {
    if {[set $name] <= 0} {
      error "offset: $name is [format %.4g [set $name]], not positive"
    }
  }

  # a flip at the end of the search range means the search never bracketed it
  if {abs($flip) + $resolution >= $range} {
    error "offset: comparator flip at [format %.4g [expr {$flip * 1e9}]] nA lies at the end of the search range"
  }

  set total [expr {($up - $down) / 2 + $node_leak - $hold_leak * $cnode / $chold - $vos * $cnode / $trial}]
  return [dict create offset_na [expr {$total * 1e9}]]
}

proc offset::main {arguments} {
  if {[llength $arguments] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
    lappend arguments $::env(SIGNOFF_DIR)
  }
  if {[llength $arguments] != 1} {
    error "usage: offset.tcl \[FOLDER\], the folder defaulting to SIGNOFF_DIR"
  }
  figures::print [offset [figures::read_scalars [file join [lindex $arguments 0] offset.txt]]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
  if {[catch {offset::main $argv} message]} {
    puts stderr "offset: $message"
    exit 1
  }
}
