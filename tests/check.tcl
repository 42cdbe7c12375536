# builds everything, runs the project's tests and every sign-off configuration,
# and ends with a count of what passed and failed
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
file mkdir build/check

set passed 0
set failed 0

proc step {name command log} {
  global passed failed
  puts "== $name"
  set status [catch {exec -ignorestderr {*}$command >& $log} message]
  set channel [open $log]
  set text [read $channel]
  close $channel
  return [list $status $text]
}

proc count {name ok} {
  global passed failed
  if {$ok} {
    incr passed
    puts "pass: $name"
  } else {
    incr failed
    puts "FAIL: $name"
  }
}

# build
lassign [step build {make all} build/check/build.log] status text
count build [expr {$status == 0}]
if {$status != 0} {
  puts [join [lrange [split $text "\n"] end-20 end] "\n"]
}

# measurement scripts
foreach test [lsort [glob -nocomplain tests/measure/test_*.tcl]] {
  set name [file rootname [file tail $test]]
  lassign [step $name [list tclsh $test] build/check/$name.log] status text
  if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total good skipped bad]} {
    puts "$name: $good of $total passed"
    incr passed $good
    incr failed $bad
    if {$bad > 0} {
      puts [join [lsearch -all -inline [split $text "\n"] "==== *FAILED"] "\n"]
    }
  } else {
    count $name 0
  }
}

# logic in icarus
foreach test [lsort [glob tests/logic/tb_*.sv]] {
  set name [file rootname [file tail $test]]
  lassign [step $name [list make build/logic-tests/$name.log] build/check/$name.log] status text
  set ok [expr {$status == 0 && [file exists build/logic-tests/$name.log]}]
  if {$ok} {
    set channel [open build/logic-tests/$name.log]
    set result [read $channel]
    close $channel
    set ok [expr {[regexp -line {^failures = 0$} $result] && ![regexp -line {^unknown_outputs = [1-9]} $result]}]
  }
  count $name $ok
}

# Sign-off, whole, on every configuration, the configurations side by side. The whole circuit's
# configuration takes most of the cores, each drawn cell's configuration one. The tests run
# first, because the logic bench builds the same files as the logic tests
proc start {config cores log} {
  set command [list signoff run $config -j $cores]
  return [open [list | sh -c "exec [join $command] > $log 2>&1 < /dev/null"] r]
}

proc finish {channel} {
  set status 0
  if {[catch {close $channel} message options]} {
    set code [dict get $options -errorcode]
    set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
  }
  return $status
}

set runs {}
foreach config [lsort [glob signoff/*.toml]] {
  if {[string match *.limits.toml $config]} continue
  set name [file rootname [file tail $config]]
  set cores [expr {$name eq "necia" ? 6 : 1}]
  set log build/check/signoff-$name.log
  lappend runs [list $config $log [start $config $cores $log]]
}

foreach run $runs {
  lassign $run config log channel
  set name [file rootname [file tail $config]]
  puts "== signoff run $config"
  set status [finish $channel]
  set channel [open $log]
  set text [read $channel]
  close $channel
  puts $text
  set last [lindex [split [string trim $text] "\n"] end]
  count "signoff $name" [expr {$status == 0 && [regexp {^SIGNOFF (PASS|OPEN)} $last]}]
}

puts "== signoff/pending"
if {[file exists signoff/pending]} {
  set channel [open signoff/pending]
  puts -nonewline [read $channel]
  close $channel
} else {
  count "signoff/pending present" 0
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
