package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here .. cases]
source [file join $here .. .. benches measure record.tcl]

proc case {name} {
  return [file join $::cases $name]
}

# a sine of 29 cycles in 1,024 samples about code 64, with a tone of a hundredth of its
# amplitude at the third harmonic
proc tone {amplitude distortion {offset 64}} {
  set pi [expr {acos(-1)}]
  set codes {}
  for {set index 0} {$index < 1024} {incr index} {
    lappend codes [expr {$offset + $amplitude * sin(2 * $pi * 29 * $index / 1024)
                         + $distortion * sin(2 * $pi * 87 * $index / 1024)}]
  }
  return $codes
}

proc sndr {codes cycles} {
  format %.2f [record::sndr $codes $cycles]
}

test sndr-known {signal against one tone a hundredth of its size} -body {
  sndr [tone 57.6 0.576] 29
} -result 40.00

test sndr-double-distortion {twice the distortion costs 6 dB} -body {
  sndr [tone 57.6 1.152] 29
} -result 33.98

test sndr-dc {an offset is not noise} -body {
  sndr [tone 57.6 0.576 90] 29
} -result 40.00

test sndr-wrong-bin {the signal is looked for in its own bin} -body {
  sndr [tone 57.6 0.576] 87
} -result -40.00

test sndr-not-coherent {cycles beyond half the record are refused} -body {
  record::sndr [tone 57.6 0.576] 600
} -returnCodes error -match glob -result {*not a coherent record}

# a ramp of 16 conversions a code, with some codes changed in width and the total kept
proc ramp {widths} {
  set codes {}
  for {set code 0} {$code < 128} {incr code} {
    set count [expr {[dict exists $widths $code] ? [dict get $widths $code] : 16}]
    lappend codes {*}[lrepeat $count $code]
  }
  return $codes
}

proc worst {widths} {
  set result [record::linearity [ramp $widths]]
  list [format %.3f [dict get $result dnl_signed]] [format %.3f [dict get $result inl_signed]]
}

test linearity-ideal {equal widths} -body {
  worst {}
} -result {0.000 0.000}

test linearity-wide-first {a wide code ahead of two narrow ones} -body {
  worst {40 40 90 8 100 0}
} -result {1.500 1.500}

test linearity-wide-last {the same codes in the other order} -body {
  worst {40 0 90 8 100 40}
} -result {1.500 -1.500}

test linearity-missing-code {a missing code outweighs a smaller wide one} -body {
  worst {40 28 90 0 100 20}
} -result {-1.000 0.750}

test linearity-one-step {a code half an lsb wide moves every edge above it} -body {
  worst {40 24 41 8}
} -result {0.500 0.500}

test linearity-short-ramp {a ramp that misses the top of the range is refused} -body {
  record::linearity [lrange [ramp {}] 0 end-16]
} -returnCodes error -match glob -result {*does not reach both ends*}

test record-good {codes, inputs and the lost count} -body {
  set result [record::read [case record_good.txt]]
  list [dict get $result codes] [dict get $result lost] [lindex [dict get $result inputs] 2]
} -result {{47 56 56 77} 1 1.156746}

test record-garbled {an unparsed line fails} -body {
  record::read [case record_garbled.txt]
} -returnCodes error -match glob -result {*unparsed line*}

test record-lost-disagrees {a lost count that its lines do not give fails} -body {
  record::read [case record_lost_disagrees.txt]
} -returnCodes error -match glob -result {*lost count disagrees*}

test record-cut {a record without its closing count fails} -body {
  record::read [case record_cut.txt]
} -returnCodes error -match glob -result {*not complete}

test record-missing {a missing record fails} -body {
  record::read [case no_such_record.txt]
} -returnCodes error -match glob -result {*missing}

cleanupTests
