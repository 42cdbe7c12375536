# figures of the model's code records: sndr of a coherent sine, and dnl and inl from a slow ramp

namespace eval record {}

# a record file: comment lines "# name = value", then "index input_na code lost" lines
proc record::read {path} {
  if {![file readable $path]} {
    error "$path: missing"
  }
  set channel [open $path]
  set text [::read $channel]
  close $channel
  set settings {}
  set inputs {}
  set codes {}
  set lost {}
  foreach line [split [string trim $text] "\n"] {
    if {[regexp {^#\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
      dict set settings $name $value
    } elseif {[regexp {^(\d+) (-?[0-9.]+(?:[eE][-+]?\d+)?) (\d+) ([01])$} $line -> index input code missing]} {
      if {$index != [llength $codes]} {
        error "$path: conversion $index out of order"
      }
      if {$code > 127} {
        error "$path: code $code out of range"
      }
      lappend inputs $input
      lappend codes $code
      lappend lost $missing
    } else {
      error "$path: unparsed line '$line'"
    }
  }
  if {![dict exists $settings lost] || ![dict exists $settings conversions]} {
    error "$path: record is not complete"
  }
  if {[dict get $settings conversions] != [llength $codes]} {
    error "$path: [llength $codes] conversions, [dict get $settings conversions] expected"
  }
  if {[dict get $settings lost] != [tcl::mathop::+ {*}$lost]} {
    error "$path: lost count disagrees with its conversions"
  }
  return [dict create settings $settings inputs $inputs codes $codes lost [dict get $settings lost]]
}

# signal against everything else but dc, from the dft of a record holding a whole
# number of cycles, so no window is needed
proc record::sndr {codes cycles} {
  set count [llength $codes]
  if {$count < 16 || $cycles < 1 || $cycles >= $count / 2 || $cycles != int($cycles)} {
    error "sndr: $count samples with $cycles cycles is not a coherent record"
  }
  set mean [expr {[tcl::mathop::+ {*}$codes] / double($count)}]
  set pi [expr {acos(-1)}]
  for {set index 0} {$index < $count} {incr index} {
    lappend cosines [expr {cos(2 * $pi * $index / $count)}]
    lappend sines [expr {sin(2 * $pi * $index / $count)}]
  }
  set signal 0.0
  set rest 0.0
  for {set bin 1} {$bin <= $count / 2} {incr bin} {
    set real 0.0
    set imaginary 0.0
    set phase 0
    foreach code $codes {
      set value [expr {$code - $mean}]
      set real [expr {$real + $value * [lindex $cosines $phase]}]
      set imaginary [expr {$imaginary - $value * [lindex $sines $phase]}]
      set phase [expr {($phase + $bin) % $count}]
    }
    set power [expr {$real * $real + $imaginary * $imaginary}]
    if {$bin == $count / 2} {
      set power [expr {$power / 2}]
    }
    if {$bin == $cycles} {
      set signal $power
    } else {
      set rest [expr {$rest + $power}]
    }
  }
  if {$rest <= 0} {
    error "sndr: no noise or distortion in the record"
  }
  return [expr {10 * log10($signal / $rest)}]
}

# code edges from a ramp that crosses every code: the conversions below each code
# place its lower edge, the widths of codes 1 to 126 against their mean give dnl,
# and each lower edge's distance from the straight line through the end edges gives inl
proc record::linearity {codes} {
  set counts [lrepeat 128 0]
  foreach code $codes {
    lset counts $code [expr {[lindex $counts $code] + 1}]
  }
  if {[lindex $counts 0] == 0 || [lindex $counts 127] == 0} {
    error "linearity: the ramp does not reach both ends of the range"
  }
  set inner [lrange $counts 1 126]
  set mean [expr {[tcl::mathop::+ {*}$inner] / 126.0}]
  if {$mean < 4} {
    error "linearity: [format %.1f $mean] conversions a code, too few to place edges"
  }
  set dnl {}
  set inl {}
  set sum 0.0
  foreach count $inner {
    set step [expr {$count / $mean - 1}]
    lappend dnl $step
    lappend inl $sum
    set sum [expr {$sum + $step}]
  }
  set worst_dnl 0.0
  set worst_inl 0.0
  foreach step $dnl level $inl {
    if {abs($step) > abs($worst_dnl)} { set worst_dnl $step }
    if {abs($level) > abs($worst_inl)} { set worst_inl $level }
  }
  return [dict create dnl $dnl inl $inl dnl_lsb [expr {abs($worst_dnl)}] inl_lsb [expr {abs($worst_inl)}] \
    dnl_signed $worst_dnl inl_signed $worst_inl per_code $mean]
}
