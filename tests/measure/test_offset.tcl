package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here .. cases]
set script [file join $here .. .. benches measure offset.tcl]
source $script

proc case {name} {
  return [file join $::cases $name]
}

proc known {} {
  return [figures::read_scalars [case offset_known.txt]]
}

proc offset_na {values} {
  format %.4f [dict get [offset::offset $values] offset_na]
}

# the known case holds +0.2 nA of up/down mismatch, +0.03 nA of node leakage,
# 0.05 nA of hold leakage on 0.8 of the node capacitance and 1.28 mV of comparator offset
test offset-known {each term at its own size} -body {
  offset_na [known]
} -result 0.0900

test offset-dac {0.2 nA more source current raises the offset by half of it} -body {
  set values [known]
  dict set values up 2.06e-08
  offset_na $values
} -result 0.1900

test offset-dac-swapped {up and down in the other order turn the mismatch over} -body {
  set values [known]
  dict set values up 2.0e-08
  dict set values down 2.04e-08
  offset_na $values
} -result -0.3100

test offset-node-leak {leakage out of node lowers the offset by its own size} -body {
  set values [known]
  dict set values node_leak -3.0e-11
  offset_na $values
} -result 0.0300

test offset-hold-leak {hold leakage counts C_node/C_hold times against the offset} -body {
  set values [known]
  dict set values hold_leak 1.0e-10
  offset_na $values
} -result 0.0500

test offset-capacitance-ratio {a hold of half the node capacitance doubles its leakage term} -body {
  set values [known]
  dict set values chold 5.0e-12
  offset_na $values
} -result 0.0300

test offset-comparator {a negative comparator offset raises the code} -body {
  set values [known]
  dict set values vos -1.28e-03
  offset_na $values
} -result 0.2900

test offset-node-capacitance {the node capacitance scales the comparator and hold terms alike} -body {
  set values [known]
  dict set values cnode 2.0e-11
  offset_na $values
} -result -0.0500

# the search range
test offset-flip-low {a flip at the low end of the range fails} -body {
  set values [known]
  dict set values flip [expr {-6.0e-09 + 2.34375e-11}]
  offset::offset $values
} -returnCodes error -match glob -result {*end of the search range}

test offset-flip-high {a flip at the high end of the range fails} -body {
  set values [known]
  dict set values flip [expr {6.0e-09 - 2.34375e-11}]
  offset::offset $values
} -returnCodes error -match glob -result {*end of the search range}

test offset-flip-inside {a flip one step inside either end passes} -body {
  set values [known]
  dict set values flip [expr {6.0e-09 - 2 * 2.34375e-11}]
  set high [offset_na $values]
  dict set values flip [expr {-6.0e-09 + 2 * 2.34375e-11}]
  list $high [offset_na $values]
} -result {0.0900 0.0900}

# bad input
test offset-capacitance-sign {a negative capacitance fails} -body {
  set values [known]
  dict set values chold -1.25e-11
  offset::offset $values
} -returnCodes error -match glob -result {*chold is -1.25e-11, not positive}

test offset-current-sign {a sink current read with the wrong sign fails} -body {
  set values [known]
  dict set values down -2.0e-08
  offset::offset $values
} -returnCodes error -match glob -result {*down is -2e-08, not positive}

test offset-missing {a missing value fails} -body {
  offset::offset [figures::read_scalars [case offset_no_vos.txt]]
} -returnCodes error -match glob -result {*no value for vos}

test offset-garbled {a value with a unit fails} -body {
  figures::read_scalars [case offset_garbled.txt]
} -returnCodes error -match glob -result {*unparsed line 'cnode = 1.000000e-11 F'}

# the command, on a scratch copy of the run folder
set scratch [file join /tmp offset-test-[pid]]

test offset-command {the command prints the figure from a run folder} -setup {
  file mkdir $scratch
  file copy -force [case offset_known.txt] [file join $scratch offset.txt]
} -body {
  exec [info nameofexecutable] $script $scratch
} -cleanup {
  file delete -force $scratch
} -result {offset_na = 0.09}

test offset-command-folder {the command reads SIGNOFF_DIR when no folder is given} -setup {
  file mkdir $scratch
  file copy -force [case offset_known.txt] [file join $scratch offset.txt]
  set saved [array get ::env SIGNOFF_DIR]
  set ::env(SIGNOFF_DIR) $scratch
} -body {
  exec [info nameofexecutable] $script
} -cleanup {
  unset ::env(SIGNOFF_DIR)
  array set ::env $saved
  file delete -force $scratch
} -result {offset_na = 0.09}

test offset-command-no-file {the command exits non-zero on a folder without offset.txt} -setup {
  file mkdir $scratch
} -body {
  list [catch {exec [info nameofexecutable] $script $scratch} message] $message
} -cleanup {
  file delete -force $scratch
} -match glob -result {1 {offset: */offset.txt: missing}}

cleanupTests
