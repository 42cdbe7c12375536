package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here .. cases]
source [file join $here .. .. benches offset_run.tcl]

proc case {name} {
  return [file join $::cases $name]
}

set template "* title\n.include \$PDK_ROOT/kit/cells.spice\n.include \$ROOT/benches/sources.inc\n.param strobe_fall=5n\nvdd vdd 0 1\n.end"
set stopped_log "doAnalyses: TRAN:  Timestep too small; time = 1.237035e-04, timestep = 1.25e-18: trouble with node \"pd_in\""

# runners that stand in for ngspice: each returns the log and the figures file of an attempt
proc stops_until {good strobe_fall} {
  if {$strobe_fall eq $good} {
    return [list "tran done" [case offset_known.txt]]
  }
  return [list $::stopped_log ""]
}

proc always_stops {strobe_fall} {
  return [list $::stopped_log ""]
}

proc errors_out {strobe_fall} {
  return [list "Error: unknown subckt: necia_dac" ""]
}

test deck-includes {the header and netlist come first, then the deck's own includes made absolute} -body {
  set ::env(PDK_ROOT) /kit_root
  set deck [offset_run::deck $template /run/header.spice /run/cells.spice 7n]
  string equal [lrange [split $deck "\n"] 0 4] [list "* title" ".include /run/header.spice" \
    ".include /run/cells.spice" ".include /kit_root/kit/cells.spice" \
    ".include [file join $offset_run::root benches sources.inc]"]
} -result 1

test deck-strobe-fall {the strobe fall replaces the deck's own} -body {
  set deck [offset_run::deck $template h n 7n]
  list [regexp -line {^\.param strobe_fall=7n$} $deck] [regexp -line {^\.param strobe_fall=5n$} $deck]
} -result {1 0}

test deck-no-strobe-fall {a deck without its strobe fall line fails} -body {
  offset_run::deck "* title\nvdd vdd 0 1\n.end" h n 7n
} -returnCodes error -match glob -result {*no '.param strobe_fall=5n' line}

test sample-first {a sample that runs at once is not run again} -body {
  set result [offset_run::sample {stops_until 5n}]
  list [format %.4f [dict get $result offset_na]] [dict get $result reruns]
} -result {0.0900 0}

test sample-rerun {a sample stopped on a time step is run again with a slower strobe fall} -body {
  set result [offset_run::sample {stops_until 10n}]
  list [format %.4f [dict get $result offset_na]] [dict get $result reruns] \
       [format %.1f [dict get $result up_na]] [format %.2f [dict get $result vos_mv]]
} -result {0.0900 2 20.4 1.28}

test sample-always-stops {a sample that stops at every placement fails} -body {
  offset_run::sample always_stops
} -returnCodes error -match glob -result {every one of 4 strobe falls stopped*}

test sample-other-error {any other ngspice error fails at once} -body {
  offset_run::sample errors_out
} -returnCodes error -match glob -result {ngspice: Error: unknown subckt*}

test outcome-no-figures {a run that ends without figures fails} -body {
  offset_run::outcome "tran done" ""
} -returnCodes error -match glob -result {*no offset.txt}

test sample-garbled {garbled figures fail} -body {
  offset_run::sample {apply {{strobe_fall} {list "tran done" [case offset_garbled.txt]}}}
} -returnCodes error -match glob -result {*unparsed line*}

set failures $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failures > 0}]
