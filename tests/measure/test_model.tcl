package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $here .. cases]
source [file join $root benches model.tcl]

set folder [file join $root build tests model]
file delete -force $folder
file mkdir $folder
set program [model::compile $folder]

proc code {parameters current} {
  lindex [model::model_conversion $::program $parameters $current] 0
}

proc analog {parameters current} {
  lassign [model::model_conversion $::program $parameters $current] code residue
  set capacitance [dict get [characterise::read_params $parameters] c_node]
  format %.2f [model::analog_error $code $residue $capacitance $current]
}

proc case {name} {
  return [file join $::cases $name]
}

set ideal [file join $root model ideal_blocks.txt]

# inputs in the middle of codes 112, 64 and 41, where 64 + iin / 0.3125 nA gives 112.5, 64.48 and 41.5
test model-ddpm-balance {ideal blocks convert to the ideal code} -body {
  list [code $ideal 15.15625e-9] [code $ideal 0.15e-9] [code $ideal -7.03125e-9]
} -result {112 64 41}

# with the source at 40 nA the balance is iin = 60 nA x code / 128 - 40 nA
test model-source-doubled {a doubled source current moves the code to its own balance} -body {
  code [case model_up_doubled.txt] 0.15e-9
} -result 85

# half an lsb of offset takes 64.75 to 64.25, and on twice the capacitance to 63.75
test model-offset {comparator offset acts through the node capacitance} -body {
  list [code $ideal 0.234375e-9] [code [case model_offset.txt] 0.234375e-9] \
    [code [case model_offset_node_doubled.txt] 0.234375e-9]
} -result {64 64 63}

# The same inputs read by their last trial's residue. Ideal blocks leave only the clamp's static
# drop, 20 nA on 5 kohm, about 0.03 lsb, while a step off by a factor of 2 would read about
# 0.25 lsb off at these inputs, and a residue of the wrong sign more than 1 lsb
test model-analog-ideal {ideal blocks leave no analog error beyond the clamp drop} -body {
  list [analog $ideal 15.15625e-9] [analog $ideal 0.15e-9] [analog $ideal -7.03125e-9]
} -match regexp -result {^0\.0[0-9] 0\.0[0-9] 0\.0[0-9]$}

# A comparator offset of one lsb on twice the node capacitance reads the code one low, and
# the residue, on that file's own capacitance, still places the input at 64.75
test model-analog-offset {the residue sees through the comparator offset on the file's capacitance} -body {
  list [code [case model_offset_node_doubled.txt] 0.234375e-9] \
    [analog [case model_offset_node_doubled.txt] 0.234375e-9]
} -match regexp -result {^63 0\.0[0-9]$}

test model-parameters-missing {a parameter file that is not there fails} -body {
  code [case no_such_parameters.txt] 0.0
} -returnCodes error -match glob -result {model record * failed*}

test model-parameters-garbled {a value with a unit fails} -body {
  code [case model_garbled.txt] 0.0
} -returnCodes error -match glob -result {model record * failed*}

test model-parameters-incomplete {a parameter left out fails} -body {
  code [case model_name_missing.txt] 0.0
} -returnCodes error -match glob -result {model record * failed*}

cleanupTests
