package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here .. cases]
set script [file join $here .. .. flow figures.tcl]
source $script

proc case {name} {
  return [flow::read_text [file join $::cases $name]]
}

proc worst {text} {
  set worst [flow::worst_slacks $text corners]
  lmap check {setup hold recovery removal} {format %.3f [dict get $worst $check]}
}

# the known report: setup and recovery worst at slow, hold and removal worst at fast
test flow-known {the worst slack of each check over both corners} -body {
  worst [case flow_corners_known.rpt]
} -result {18.500 0.120 498.350 0.110}

test flow-corners-swapped {the same slacks at the other corners give the same worst} -body {
  worst [string map {slow fast fast slow} [case flow_corners_known.rpt]]
} -result {18.500 0.120 498.350 0.110}

test flow-violated {a violated setup at the fast corner is the worst, with its sign} -body {
  set text [case flow_corners_known.rpt]
  worst [string map {"19.400   slack (MET)" "-0.250   slack (VIOLATED)"} $text]
} -result {-0.250 0.120 498.350 0.110}

test flow-sign {a negative slack marked as met fails} -body {
  set text [case flow_corners_known.rpt]
  worst [string map {"0.110   slack (MET)" "-0.110   slack (MET)"} $text]
} -returnCodes error -match glob -result {*section 'removal fast': slack -0.110 is marked MET}

test flow-corner-label {a section whose path is from the other corner fails} -body {
  set text [case flow_corners_known.rpt]
  set at [string first "Corner: fast" $text]
  worst [string replace $text $at [expr {$at + 11}] "Corner: slow"]
} -returnCodes error -match glob -result {*section 'setup fast': Corner is slow, not fast}

test flow-check-kind {a hold path in the removal section fails} -body {
  set text [case flow_corners_known.rpt]
  worst [string map {"(removal check against" "(rising edge-triggered flip-flop clocked by"} $text]
} -returnCodes error -match glob -result {*section 'removal slow': the endpoint is not a removal check}

test flow-no-path {a section without a path fails} -body {
  set text [case flow_corners_known.rpt]
  set start [string first "section hold fast" $text]
  set end [string first "section recovery fast" $text]
  worst [string replace $text $start [expr {$end - 1}] "section hold fast\nNo paths found.\n\n"]
} -returnCodes error -match glob -result {*section 'hold fast': no path}

test flow-missing-section {a report without a removal section at fast fails} -body {
  worst [case flow_corners_no_removal.rpt]
} -returnCodes error -match glob -result {*no section 'removal fast'}

test flow-extra-section {a section at an unknown corner fails} -body {
  set text [case flow_corners_known.rpt]
  worst "$text\nsection setup typical\n"
} -returnCodes error -match glob -result {*unexpected section 'setup typical'}

test flow-garbled {a slack with a unit fails} -body {
  worst [case flow_corners_garbled.rpt]
} -returnCodes error -match glob -result {*section 'hold fast': unparsed slack '0.120ns'}

test flow-missing-file {a missing report fails} -body {
  flow::read_text [file join $cases flow_corners_none.rpt]
} -returnCodes error -match glob -result {*flow_corners_none.rpt: missing}

# detailed routing
test flow-route-known {the last count of the router, not the first or the largest} -body {
  flow::route_violations [case flow_route_known.log] route
} -result 3

test flow-route-unfinished {a router that stopped before completing fails} -body {
  flow::route_violations [case flow_route_unfinished.log] route
} -returnCodes error -match glob -result {*detailed routing did not complete after its last count}

test flow-route-none {a log without a count fails} -body {
  flow::route_violations [case flow_report_known.log] route
} -returnCodes error -match glob -result {*no violation count of the detailed router}

# cell count
test flow-cells-known {the total less fill cells, antenna cells kept} -body {
  flow::cells [case flow_report_known.log] report
} -result 1941

test flow-cells-tap {tap cells are left out too} -body {
  set text [case flow_report_known.log]
  flow::cells [string map {"  Clock buffer" "  Tap cell                                 40     108.86\n  Clock buffer"} $text] report
} -result 1901

test flow-cells-no-fill {a table without fill cells fails} -body {
  flow::cells [case flow_report_no_fill.log] report
} -returnCodes error -match glob -result {*no 'Fill cell' row in the cell type report}

test flow-cells-garbled {a count that is not a number fails} -body {
  flow::cells [string map {"161    7887.20" "1.6e2  7887.20"} [case flow_report_known.log]] report
} -returnCodes error -match glob -result {*unparsed count '1.6e2' of Sequential cell}

# the command, on a scratch work folder
set scratch [file join /tmp flow-test-[pid]]

proc work_folder {} {
  set logs [file join $::scratch logs ihp-sg13g2 necia_ctrl base]
  set reports [file join $::scratch reports ihp-sg13g2 necia_ctrl base]
  file mkdir $logs $reports
  file copy [file join $::cases flow_route_known.log] [file join $logs 5_2_route.log]
  file copy [file join $::cases flow_report_known.log] [file join $logs 6_report.log]
  file copy [file join $::cases flow_corners_known.rpt] [file join $reports necia_corners.rpt]
}

test flow-command {the command prints each figure once} -setup {
  work_folder
} -body {
  exec [info nameofexecutable] $script $scratch
} -cleanup {
  file delete -force $scratch
} -result {route_violations = 3
setup_slack_ns = 18.500
hold_slack_ns = 0.120
recovery_slack_ns = 498.350
removal_slack_ns = 0.110
cells = 1941}

test flow-command-missing {a work folder without the corner report prints no figure and exits non-zero} -setup {
  work_folder
  file delete [file join $scratch reports ihp-sg13g2 necia_ctrl base necia_corners.rpt]
} -body {
  set status [catch {exec [info nameofexecutable] $script $scratch 2> [file join $scratch stderr]} output]
  set channel [open [file join $scratch stderr]]
  set message [string trim [read $channel]]
  close $channel
  list $status [regexp { = } $output] $message
} -cleanup {
  file delete -force $scratch
} -match glob -result {1 0 {flow: */necia_corners.rpt: missing}}

cleanupTests
