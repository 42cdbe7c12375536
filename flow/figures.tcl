#!/usr/bin/env tclsh
# figures of the flow bench, from the reports that the stock flow leaves in its work folder

namespace eval flow {
  variable corners {slow fast}
  variable checks {
    setup max clk
    hold min clk
    recovery max asynchronous
    removal min asynchronous
  }
  variable stage ihp-sg13g2/necia_ctrl/base
}

proc flow::read_text {path} {
  if {![file readable $path]} {
    error "$path: missing"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# the last violation count of the detailed router, which must have finished
proc flow::route_violations {text where} {
  set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\S+)$} $text]
  if {![llength $counts]} {
    error "$where: no violation count of the detailed router"
  }
  set count [lindex $counts end]
  if {![string is digit -strict [string trimright $count .]]} {
    error "$where: unparsed violation count '$count'"
  }
  set last [string last "Number of violations = $count" $text]
  if {[string first {[INFO DRT-0198] Complete detail routing.} $text $last] < 0} {
    error "$where: detailed routing did not complete after its last count"
  }
  return [scan [string trimright $count .] %d]
}

# sections "section CHECK CORNER", each holding one path of OpenSTA's report_checks
proc flow::sections {text where} {
  set found [dict create]
  set name ""
  foreach line [split $text "\n"] {
    if {[regexp {^section (\S+) (\S+)$} $line -> check corner]} {
      set name [list $check $corner]
      if {[dict exists $found $name]} {
        error "$where: section '$check $corner' appears twice"
      }
      dict set found $name {}
    } elseif {$name ne ""} {
      dict lappend found $name $line
    } elseif {[string trim $line] ne ""} {
      error "$where: unparsed line '$line' ahead of the first section"
    }
  }
  return $found
}

proc flow::slack {lines check corner delay group where} {
  set where "$where: section '$check $corner'"
  set text [join $lines "\n"]
  if {[regexp -line {^No paths found\.$} $text]} {
    error "$where: no path"
  }
  foreach {label value} [list "Path Type" $delay "Corner" $corner "Path Group" $group] {
    if {![regexp -line "^$label: (\\S+)$" $text -> read]} {
      error "$where: no '$label' line"
    }
    if {$read ne $value} {
      error "$where: $label is $read, not $value"
    }
  }
  if {$check in {recovery removal} && ![regexp "\\($check check against " $text]} {
    error "$where: the endpoint is not a $check check"
  }
  set slacks [regexp -all -inline -line {^\s*(\S+)\s+slack \((MET|VIOLATED)\)$} $text]
  if {[llength $slacks] != 3} {
    error "$where: [expr {[llength $slacks] / 3}] slack lines, not one"
  }
  lassign $slacks -> value verdict
  if {![string is double -strict $value]} {
    error "$where: unparsed slack '$value'"
  }
  if {($verdict eq "MET") != ($value >= 0)} {
    error "$where: slack $value is marked $verdict"
  }
  return [expr {double($value)}]
}

# worst slack of each check over the corners, in ns
proc flow::worst_slacks {text where} {
  variable corners
  variable checks
  set found [sections $text $where]
  set worst [dict create]
  foreach {check delay group} $checks {
    foreach corner $corners {
      if {![dict exists $found [list $check $corner]]} {
        error "$where: no section '$check $corner'"
      }
      set value [slack [dict get $found [list $check $corner]] $check $corner $delay $group $where]
      if {![dict exists $worst $check] || $value < [dict get $worst $check]} {
        dict set worst $check $value
      }
      dict unset found [list $check $corner]
    }
  }
  if {[dict size $found]} {
    error "$where: unexpected section '[lindex [dict keys $found] 0]'"
  }
  return $worst
}

# report_cell_usage's table, less fill and tap cells
proc flow::cells {text where} {
  set tables [regexp -all -indices -inline -line {^Cell type report:\s+Count\s+Area$} $text]
  if {[llength $tables] != 1} {
    error "$where: [llength $tables] cell type reports, not one"
  }
  set rows [dict create]
  foreach line [lrange [split [string range $text [lindex $tables 0 1] end] "\n"] 1 end] {
    if {![regexp {^\s+(\S.*\S)\s+(\S+)\s+(\S+)$} $line -> kind count area]} {
      error "$where: unparsed line '$line' in the cell type report"
    }
    if {![string is digit -strict $count]} {
      error "$where: unparsed count '$count' of $kind"
    }
    dict set rows $kind [scan $count %d]
    if {$kind eq "Total"} break
  }
  foreach kind {Total {Fill cell}} {
    if {![dict exists $rows $kind]} {
      error "$where: no '$kind' row in the cell type report"
    }
  }
  set count [dict get $rows Total]
  foreach kind {{Fill cell} {Tap cell} {Endcap cell}} {
    if {[dict exists $rows $kind]} {
      set count [expr {$count - [dict get $rows $kind]}]
    }
  }
  return $count
}

proc flow::figures {work} {
  variable stage
  set logs [file join $work logs $stage]
  set reports [file join $work reports $stage]

  set path [file join $logs 5_2_route.log]
  set violations [route_violations [read_text $path] $path]
  set path [file join $reports necia_corners.rpt]
  set worst [worst_slacks [read_text $path] $path]
  set path [file join $logs 6_report.log]
  set cells [cells [read_text $path] $path]

  set figures [dict create route_violations $violations]
  foreach check {setup hold recovery removal} {
    dict set figures ${check}_slack_ns [format %.3f [dict get $worst $check]]
  }
  dict set figures cells $cells
  return $figures
}

proc flow::main {arguments} {
  if {[llength $arguments] != 1} {
    error "usage: figures.tcl WORK_FOLDER"
  }
  set figures [figures [lindex $arguments 0]]
  dict for {name value} $figures {
    puts "$name = $value"
  }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
  if {[catch {flow::main $argv} message]} {
    puts stderr "flow: $message"
    exit 1
  }
}
