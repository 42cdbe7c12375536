#!/usr/bin/env tclsh
# figures of the necia benches, from the files that the decks write in their run folder

namespace eval figures {
  variable lsb 0.3125e-9
  variable midcode 64
  variable window 128e-6
  variable wakeup_currents {-20 negative 0 zero 20 positive}
}

proc figures::number {text where} {
  if {![string is double -strict $text]} {
    error "$where: '$text' is not a number"
  }
  return [expr {double($text)}]
}

# lines of "name = value" as ngspice prints them
proc figures::read_scalars {path} {
  if {![file readable $path]} {
    error "$path: missing"
  }
  set values [dict create]
  set channel [open $path]
  set lines [split [read $channel] "\n"]
  close $channel
  foreach line $lines {
    if {[string trim $line] eq ""} continue
    if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
      error "$path: unparsed line '$line'"
    }
    dict set values $name [number $value "$path: $name"]
  }
  return $values
}

proc figures::require {values names where} {
  foreach name $names {
    if {![dict exists $values $name]} {
      error "$where: no value for $name"
    }
  }
}

# columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale
proc figures::read_wave {path} {
  if {![file readable $path]} {
    error "$path: missing"
  }
  set channel [open $path]
  set lines [split [string trim [read $channel]] "\n"]
  close $channel
  set names [lindex $lines 0]
  if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
    error "$path: no header of vector names"
  }
  set columns [dict create]
  foreach name $names {
    dict set columns $name {}
  }
  set row 1
  foreach line [lrange $lines 1 end] {
    incr row
    if {[llength $line] != [llength $names]} {
      error "$path: line $row has [llength $line] values, not [llength $names]"
    }
    foreach name $names value $line {
      dict lappend columns $name [number $value "$path: line $row"]
    }
  }
  if {[llength [dict get $columns time]] < 2} {
    error "$path: fewer than two points"
  }
  return $columns
}

# a run must leave reset or power-down parked, with comp low and node and hold clamped
# together, so that the state the operating point left cannot reach a figure
proc figures::parked {values supply where} {
  require $values {parked_pd parked_comp parked_node parked_hold} $where
  if {[dict get $values parked_pd] < 0.9 * $supply} {
    error "$where: pd is not asserted before release"
  }
  if {abs([dict get $values parked_comp]) > 0.1 * $supply} {
    error "$where: comp at [format %.3f [dict get $values parked_comp]] V before release"
  }
  set gap [expr {[dict get $values parked_node] - [dict get $values parked_hold]}]
  if {abs($gap) > 1e-3} {
    error "$where: node and hold [format %.2f [expr {1e3 * $gap}]] mV apart before release"
  }
}

# the last trial tested the code with its lsb set, so its residue on the integrating
# capacitance places the input against that trial's level, in lsb
proc figures::analog_code {code residue capacitance} {
  variable lsb
  variable window
  return [expr {($code | 1) + $residue / ($lsb * $window / $capacitance)}]
}

# code read from the output pins, which must sit near a rail
proc figures::conversion {values} {
  variable lsb
  variable midcode
  variable window
  set bits {bit0 bit1 bit2 bit3 bit4 bit5 bit6}
  require $values [list {*}$bits supply input current residue integrating] conversion
  set supply [dict get $values supply]
  if {$supply <= 0} {
    error "conversion: supply $supply V"
  }
  parked $values $supply conversion
  set code 0
  set weight 1
  foreach bit $bits {
    set level [expr {[dict get $values $bit] / $supply}]
    if {$level > 0.2 && $level < 0.8} {
      error "conversion: $bit at [format %.3f $level] of the supply"
    }
    if {$level >= 0.8} {
      incr code $weight
    }
    set weight [expr {2 * $weight}]
  }
  set ideal [expr {$midcode + [dict get $values input] / $lsb}]

  # the last trial tested the code with its lsb set; its residue on the integrating
  # capacitance says how far the input lay from that trial's level
  set capacitance [dict get $values integrating]
  if {$capacitance <= 0} {
    error "conversion: integrating capacitance $capacitance F"
  }
  set residue [dict get $values residue]
  set step [expr {$lsb * $window / $capacitance}]
  set kept [expr {$code & 1}]
  if {abs($residue) > 0.25 * $step && ($residue > 0) != $kept} {
    error "conversion: residue [format %.2f [expr {1e3 * $residue}]] mV disagrees with the last decision"
  }
  set analog [expr {[analog_code $code $residue $capacitance]}]

  # the test currents sit on code edges, so the error is rounded clear of float residue
  return [dict create code $code \
    error_lsb [expr {round(1e6 * ($code - $ideal)) / 1e6}] \
    analog_error_lsb [expr {$analog - $ideal}] \
    power_uw [expr {-[dict get $values current] * $supply * 1e6}]]
}

# The first two trials and vmid. Trial 2 tests the level that trial 1's decision left, which
# the code's msb still holds, so its residue in lsb is the input's distance from that level.
# vmid is judged against half the supply, as a host's sensor returns to it
proc figures::trials {values code} {
  variable lsb
  variable midcode
  variable window
  require $values {supply input integrating first_residue second_residue release_mid standing_mid} trials
  set supply [dict get $values supply]
  set capacitance [dict get $values integrating]
  if {$supply <= 0 || $capacitance <= 0} {
    error "trials: supply $supply V, integrating capacitance $capacitance F"
  }
  set step [expr {$lsb * $window / $capacitance}]
  set second_level [expr {($code & 64) + 32}]
  set distance [expr {$midcode + [dict get $values input] / $lsb - $second_level}]
  set second [expr {[dict get $values second_residue] / $step}]
  return [dict create \
    first_residue_mv [expr {1e3 * [dict get $values first_residue]}] \
    second_residue_mv [expr {1e3 * [dict get $values second_residue]}] \
    second_level $second_level \
    second_residue_lsb $second \
    second_error_lsb [expr {$second - $distance}] \
    release_mid_offset_mv [expr {1e3 * ([dict get $values release_mid] - $supply / 2)}] \
    vmid_offset_mv [expr {1e3 * ([dict get $values standing_mid] - $supply / 2)}]]
}

# a reading from wake-up to the first valid: its time, the power while waking and its energy
proc figures::reading {values} {
  require $values {supply wake_current reading_current reading_time wake_time} reading
  set supply [dict get $values supply]
  set time [dict get $values reading_time]
  if {$supply <= 0 || $time <= 0 || [dict get $values wake_time] <= 0 || [dict get $values wake_time] >= $time} {
    error "reading: supply $supply V, wake-up [dict get $values wake_time] s of a reading of $time s"
  }
  return [dict create \
    reading_time_us [expr {1e6 * $time}] \
    wake_power_uw [expr {-[dict get $values wake_current] * $supply * 1e6}] \
    reading_energy_nj [expr {-[dict get $values reading_current] * $supply * $time * 1e9}]]
}

# the strobe's kickback on node and hold, in mV, where the deck reads it
proc figures::kickback {values} {
  set names {kick_node_first kick_hold_first kick_node_last kick_hold_last}
  require $values $names kickback
  set result {}
  foreach name $names {
    dict set result ${name}_mv [expr {1e3 * [dict get $values $name]}]
  }
  return $result
}

# time from release until every signal stays in its band about its final value;
# bands are {column relative tolerance}, {column absolute tolerance} or
# {column about:other tolerance}, the last about the other column's final value, and
# each signal must stay in its band for the last quarter of the record after release
proc figures::settling {columns release bands} {
  set times [dict get $columns time]
  if {$release < [lindex $times 0] || $release >= [lindex $times end]} {
    error "settling: release at $release s lies outside the record"
  }
  set quiet [expr {[lindex $times end] - 0.25 * ([lindex $times end] - $release)}]
  set latest $release
  foreach {name kind tolerance} $bands {
    if {![dict exists $columns $name]} {
      error "settling: no column $name"
    }
    set samples [dict get $columns $name]
    set final [lindex $samples end]
    if {[regexp {^about:(.+)$} $kind -> other]} {
      if {![dict exists $columns $other]} {
        error "settling: no column $other"
      }
      set final [lindex [dict get $columns $other] end]
      set kind absolute
    }
    switch -- $kind {
      relative { set band [expr {abs($final) * $tolerance}] }
      absolute { set band $tolerance }
      default { error "settling: band kind $kind" }
    }
    if {$band <= 0} {
      error "settling: empty band for $name"
    }
    set started 0
    set last_out ""
    foreach time $times value $samples {
      if {$time < $release} continue
      if {!$started} {
        set started 1
        if {abs($value - $final) <= $band} {
          error "settling: $name already settled at release"
        }
      }
      if {abs($value - $final) > $band} {
        set last_out $time
      }
    }
    if {$last_out eq "" || $last_out >= $quiet} {
      error "settling: $name never settles"
    }
    if {$last_out > $latest} {
      set latest $last_out
    }
  }
  return [expr {$latest - $release}]
}

proc figures::wakeup {columns values} {
  require $values {release supply} wakeup
  parked $values [dict get $values supply] wakeup
  set bands {
    ibn relative 0.01 ibp relative 0.01 up relative 0.01 down relative 0.01
    node about:vmid 0.01 hold about:vmid 0.01
  }
  foreach {name kind tolerance} $bands {
    if {![dict exists $columns $name]} {
      error "wakeup: no column $name"
    }
  }
  return [expr {1e6 * [settling $columns [dict get $values release] $bands]}]
}

# wake-up at each sensor current, judged about the mid-rail that current settles to
proc figures::wakeups {folder} {
  variable wakeup_currents
  set figures [dict create]
  set worst ""
  foreach {current label} $wakeup_currents {
    set columns [read_wave [file join $folder wakeup_$current.wave]]
    set time [wakeup $columns [read_scalars [file join $folder wakeup_$current.txt]]]
    set supply [dict get [read_scalars [file join $folder wakeup_$current.txt]] supply]
    set offset [expr {[lindex [dict get $columns vmid] end] - $supply / 2}]
    dict set figures wake_${label}_us $time
    dict set figures vmid_offset_${label}_mv [expr {1e3 * $offset}]
    if {$worst eq "" || $time > $worst} {
      set worst $time
    }
  }
  dict set figures wake_us $worst
  return $figures
}

# the macro must be parked, with comp forced low, for the current to count as sleep current
proc figures::sleep {values} {
  require $values {current comp parked supply} sleep
  set supply [dict get $values supply]
  if {$supply <= 0} {
    error "sleep: supply $supply V"
  }
  if {[dict get $values parked] < 0.9 * $supply} {
    error "sleep: pd is not asserted"
  }
  if {abs([dict get $values comp]) > 0.1 * $supply} {
    error "sleep: comp at [format %.3f [dict get $values comp]] V, not forced low"
  }
  return [dict create iavdd_na [expr {-[dict get $values current] * 1e9}]]
}

# a decision must sit at a rail, high when the node ended above hold
proc figures::decision {values name supply where} {
  set level [expr {[dict get $values $name] / $supply}]
  if {$level > 0.2 && $level < 0.8} {
    error "$where: $name at [format %.3f $level] of the supply"
  }
  return [expr {$level >= 0.8}]
}

# the msb trial weighs the input against zero, so comp must follow the input's sign
proc figures::first_trial {values} {
  variable lsb
  require $values {comp supply input} first_trial
  set supply [dict get $values supply]
  if {$supply <= 0} {
    error "first_trial: supply $supply V"
  }
  set input [dict get $values input]
  if {abs($input) < $lsb} {
    error "first_trial: an input within an lsb of zero has no sure decision"
  }
  set expected [expr {$input > 0}]
  return [dict create wrong_decisions [expr {[decision $values comp $supply first_trial] != $expected}]]
}

proc figures::print {figures} {
  dict for {name value} $figures {
    puts "$name = [format %.6g $value]"
  }
}

proc figures::main {arguments} {
  if {[llength $arguments] == 1 && [info exists ::env(SIGNOFF_DIR)]} {
    lappend arguments $::env(SIGNOFF_DIR)
  }
  if {[llength $arguments] != 2} {
    error "usage: figures.tcl conversion|first_trial|wakeup|sleep \[FOLDER\], the folder defaulting to SIGNOFF_DIR"
  }
  lassign $arguments kind folder
  switch -- $kind {
    conversion { print [conversion [read_scalars [file join $folder conversion.txt]]] }
    sleep { print [sleep [read_scalars [file join $folder sleep.txt]]] }
    wakeup { print [wakeups $folder] }
    first_trial { print [first_trial [read_scalars [file join $folder first_trial.txt]]] }
    default { error "unknown bench $kind" }
  }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
  if {[catch {figures::main $argv} message]} {
    puts stderr "figures: $message"
    exit 1
  }
}
