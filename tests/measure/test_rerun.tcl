package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here .. cases]
source [file join $here .. .. benches rerun.tcl]

proc case {name} {
  return [file join $::cases $name]
}

set ::env(PDK_ROOT) /kit_root
set template "* title\n.include \$PDK_ROOT/kit/cells.spice\n.param strobe_fall=5n\nvdd vdd 0 1\n.end"
set stopped_log "doAnalyses: TRAN:  Timestep too small; time = 1.237035e-04, timestep = 1.25e-18: trouble with node \"pd_in\""

# runners that stand in for ngspice: each returns the log and the figures file of an attempt
proc stops_until {good value} {
  if {$value eq $good} {
    return [list "tran done" [case offset_known.txt]]
  }
  return [list $::stopped_log ""]
}

proc always_stops {value} {
  return [list $::stopped_log ""]
}

proc errors_out {value} {
  return [list "Error: unknown subckt: necia_dac" ""]
}

test deck-order {the header and netlist come first, kit paths are written out} -body {
  set deck [rerun::deck $template /run/header.spice /run/cells.spice strobe_fall 5n 7n]
  lrange [split $deck "\n"] 0 3
} -result {{* title} {.include /run/header.spice} {.include /run/cells.spice} {.include /kit_root/kit/cells.spice}}

test deck-project-include {a project include is written out in place, its own paths too} -body {
  set deck [rerun::deck "* title\n.include \$ROOT/benches/converter.inc\n.end" h n clock_edge 5n 7n]
  list [regexp -line {^\.param clock_edge=7n$} $deck] [regexp -line {^xclock clk bench_clock edge=\{clock_edge\}$} $deck] \
       [regexp {\$ROOT} $deck]
} -result {1 1 0}

test deck-parameter {the parameter's line takes the new value} -body {
  set deck [rerun::deck $template h n strobe_fall 5n 7n]
  list [regexp -line {^\.param strobe_fall=7n$} $deck] [regexp -line {^\.param strobe_fall=5n$} $deck]
} -result {1 0}

test deck-no-parameter {a deck without the parameter's line fails} -body {
  rerun::deck "* title\nvdd vdd 0 1\n.end" h n strobe_fall 5n 7n
} -returnCodes error -match glob -result {*has 0 lines '.param strobe_fall=5n', not one}

test deck-missing-include {a missing project include fails} -body {
  rerun::deck "* title\n.include \$ROOT/benches/no_such.inc\n.param strobe_fall=5n" h n strobe_fall 5n 7n
} -returnCodes error -match glob -result {*no_such.inc: missing}

test attempts-first {a run that ends at once is not run again} -body {
  set result [rerun::attempts {stops_until 5n} {5n 7n 10n 13n} rerun::offset_figures]
  list [format %.4f [dict get $result offset_na]] [dict get $result reruns]
} -result {0.0900 0}

test attempts-rerun {a run stopped on a time step is run again with the next value} -body {
  set result [rerun::attempts {stops_until 10n} {5n 7n 10n 13n} rerun::offset_figures]
  list [format %.4f [dict get $result offset_na]] [dict get $result reruns] \
       [format %.1f [dict get $result up_na]] [format %.2f [dict get $result vos_mv]]
} -result {0.0900 2 20.4 1.28}

test attempts-always-stop {a run that stops at every value fails} -body {
  rerun::attempts always_stops {5n 7n 10n 13n} rerun::offset_figures
} -returnCodes error -match glob -result {every one of 4 attempts stopped*}

test attempts-other-error {any other ngspice error fails at once} -body {
  rerun::attempts errors_out {5n 7n} rerun::offset_figures
} -returnCodes error -match glob -result {ngspice: Error: unknown subckt*}

test outcome-no-figures {a run that ends without figures fails} -body {
  rerun::outcome "tran done" ""
} -returnCodes error -match glob -result {*wrote no figures}

test attempts-garbled {garbled figures fail} -body {
  rerun::attempts {apply {{value} {list "tran done" [case offset_garbled.txt]}}} {5n} rerun::offset_figures
} -returnCodes error -match glob -result {*unparsed line*}

test attempts-conversion {a conversion's figures come through the conversion's own reading} -body {
  set result [rerun::attempts {apply {{value} {list "tran done" [case conversion_112.txt]}}} {5n} figures::conversion]
  list [dict get $result code] [format %.3f [dict get $result analog_error_lsb]] [dict get $result reruns]
} -result {112 0.500 0}

test main-unknown-bench {an unknown bench fails} -body {
  rerun::main no_such_bench
} -returnCodes error -match glob -result {usage: rerun.tcl offset|conversion_waves|first_trial}

set failures $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failures > 0}]
