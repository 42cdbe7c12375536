package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here .. cases]
source [file join $here .. .. benches measure figures.tcl]

proc case {name} {
  return [file join $::cases $name]
}

# exponential settling towards final with time constant tau, sampled every step
proc exponential {release tau final step stop} {
  set times {}
  set values {}
  for {set index 0} {$index * $step <= $stop} {incr index} {
    set time [expr {$index * $step}]
    lappend times $time
    if {$time < $release} {
      lappend values 0.0
    } else {
      lappend values [expr {$final * (1 - exp(-($time - $release) / $tau))}]
    }
  }
  return [list $times $values]
}

# conversion
test conversion-known {code 112 at +15 nA is exactly on its edge} -body {
  set result [figures::conversion [figures::read_scalars [case conversion_112.txt]]]
  list [dict get $result code] [format %.6f [dict get $result error_lsb]] [format %.4f [dict get $result power_uw]]
} -result {112 0.000000 1.2000}

test conversion-sign {a negative input of the same size is 96 codes off} -body {
  set values [figures::read_scalars [case conversion_112.txt]]
  dict set values input -1.5e-08
  format %.3f [dict get [figures::conversion $values] error_lsb]
} -result 96.000

test conversion-one-lsb {one lsb of input moves the error by one} -body {
  set values [figures::read_scalars [case conversion_112.txt]]
  dict set values input [expr {1.5e-08 + 0.3125e-9}]
  format %.3f [dict get [figures::conversion $values] error_lsb]
} -result -1.000

test conversion-analog-known {half a step below the last trial's level reads half an lsb above the code} -body {
  set result [figures::conversion [figures::read_scalars [case conversion_112.txt]]]
  format %.3f [dict get $result analog_error_lsb]
} -result 0.500

test conversion-analog-kept {a kept last trial adds its residue to the code} -body {
  set values [figures::read_scalars [case conversion_112.txt]]
  dict set values bit0 1.2
  dict set values residue 2.8305e-03
  format %.3f [dict get [figures::conversion $values] analog_error_lsb]
} -result 1.750

test conversion-analog-sign {a residue whose sign disagrees with the last decision fails} -body {
  set values [figures::read_scalars [case conversion_112.txt]]
  dict set values residue 1.887e-03
  figures::conversion $values
} -returnCodes error -match glob -result {*disagrees with the last decision}

test conversion-analog-no-capacitance {a missing integrating capacitance fails} -body {
  set values [figures::read_scalars [case conversion_112.txt]]
  dict unset values integrating
  figures::conversion $values
} -returnCodes error -match glob -result {*no value for integrating*}

test conversion-not-parked {a run whose reset left comp high fails} -body {
  set values [figures::read_scalars [case conversion_112.txt]]
  dict set values parked_comp 1.19
  figures::conversion $values
} -returnCodes error -match glob -result {*comp at 1.190 V before release}

test conversion-not-clamped {a run whose reset left node and hold apart fails} -body {
  set values [figures::read_scalars [case conversion_112.txt]]
  dict set values parked_hold 0.59
  figures::conversion $values
} -returnCodes error -match glob -result {*10.00 mV apart before release}

test conversion-midlevel {a bit between the rails fails} -body {
  figures::conversion [figures::read_scalars [case conversion_midlevel.txt]]
} -returnCodes error -match glob -result {*bit3 at 0.508*}

test conversion-missing {a missing value fails} -body {
  figures::conversion [figures::read_scalars [case conversion_no_current.txt]]
} -returnCodes error -match glob -result {*no value for current*}

test conversion-garbled {a garbled line fails} -body {
  figures::read_scalars [case conversion_garbled.txt]
} -returnCodes error -match glob -result {*unparsed line*}

test conversion-no-file {a missing file fails} -body {
  figures::read_scalars [case no_such_file.txt]
} -returnCodes error -match glob -result {*missing}

# settling
test settling-known {1 % of an exponential is tau ln 100 after release} -body {
  lassign [exponential 10e-6 10e-6 1e-7 0.05e-6 300e-6] times values
  set columns [dict create time $times a $values]
  format %.1f [expr {1e6 * [figures::settling $columns 10e-6 {a relative 0.01}]}]
} -result 46.1

test settling-worst-either-order {the slower signal sets the time in either order} -body {
  lassign [exponential 10e-6 10e-6 1e-7 0.05e-6 300e-6] times slow
  lassign [exponential 10e-6 5e-6 1e-7 0.05e-6 300e-6] times fast
  set forward [dict create time $times a $slow b $fast]
  set backward [dict create time $times a $fast b $slow]
  list [format %.1f [expr {1e6 * [figures::settling $forward 10e-6 {a relative 0.01 b relative 0.01}]}]] \
       [format %.1f [expr {1e6 * [figures::settling $backward 10e-6 {a relative 0.01 b relative 0.01}]}]]
} -result {46.1 46.1}

test settling-absolute {a 10 mV band on a 0.5 V exponential} -body {
  lassign [exponential 0 20e-6 0.5 0.05e-6 400e-6] times values
  set columns [dict create time $times v $values]
  format %.1f [expr {1e6 * [figures::settling $columns 0 {v absolute 0.01}]}]
} -result 78.2

test settling-never {a signal still moving at the end fails} -body {
  lassign [exponential 0 200e-6 1e-7 1e-6 100e-6] times values
  lset values end 2e-7
  figures::settling [dict create time $times a $values] 0 {a relative 0.01}
} -returnCodes error -match glob -result {*never settles}

test settling-already {a signal that starts settled fails, since the release did nothing} -body {
  figures::settling [dict create time {0 1e-6 2e-6} a {1.0 1.0 1.0}] 0 {a relative 0.01}
} -returnCodes error -match glob -result {*already settled*}

test settling-no-column {a missing signal fails} -body {
  figures::settling [dict create time {0 1e-6} a {0 1}] 0 {b relative 0.01}
} -returnCodes error -match glob -result {*no column b}

test settling-about-other {a band about another column's final value} -body {
  lassign [exponential 0 10e-6 0.605 0.05e-6 300e-6] times node
  set flat [lrepeat [llength $times] 0.6]
  set columns [dict create time $times node $node vmid $flat]
  list [format %.2f [expr {1e6 * [figures::settling $columns 0 {node about:vmid 0.01}]}]] \
       [format %.2f [expr {1e6 * [figures::settling $columns 0 {node absolute 0.01}]}]]
} -result {36.95 41.00}

test settling-about-missing {a band about a missing column fails} -body {
  lassign [exponential 0 10e-6 0.6 0.05e-6 300e-6] times node
  figures::settling [dict create time $times node $node] 0 {node about:vmid 0.01}
} -returnCodes error -match glob -result {*no column vmid}

# a wake-up record as the deck writes it, every signal settling with the same time constant
proc write_wakeup {folder current tau} {
  lassign [exponential 20e-6 $tau 1.0 0.2e-6 420e-6] times shape
  set channel [open [file join $folder wakeup_$current.wave] w]
  puts $channel "time ibn ibp up down node hold vmid"
  foreach time $times value $shape {
    set vmid [expr {(0.5 + 1e-3 * $current) * $value}]
    puts $channel [list $time [expr {1e-7 * $value}] [expr {1e-7 * $value}] [expr {2e-8 * $value}] \
      [expr {2e-8 * $value}] $vmid $vmid $vmid]
  }
  close $channel
  set channel [open [file join $folder wakeup_$current.txt] w]
  puts $channel "release = 2.0e-05\nsupply = 1.0\nparked_pd = 1.0\nparked_comp = 0.0\nparked_node = 0.0\nparked_hold = 0.0"
  close $channel
}

proc wakeup_folder {taus} {
  set folder [file join $::here .. .. build check wakeup-[join $taus -]]
  file delete -force $folder
  file mkdir $folder
  foreach current {-20 0 20} tau $taus {
    write_wakeup $folder $current $tau
  }
  return $folder
}

test wakeups-worst-either-order {the slowest sensor current sets wake_us in either order} -body {
  set forward [figures::wakeups [wakeup_folder {10e-6 20e-6 5e-6}]]
  set backward [figures::wakeups [wakeup_folder {5e-6 10e-6 20e-6}]]
  list [format %.1f [dict get $forward wake_us]] [format %.1f [dict get $backward wake_us]] \
       [format %.1f [dict get $forward wake_zero_us]] [format %.1f [dict get $backward wake_positive_us]]
} -result {92.0 92.0 92.0 92.0}

test wakeups-midrail-offset {the settled mid-rail's distance from half the supply, with its sign} -body {
  set result [figures::wakeups [wakeup_folder {10e-6 10e-6 10e-6}]]
  list [format %.1f [dict get $result vmid_offset_negative_mv]] [format %.1f [dict get $result vmid_offset_positive_mv]]
} -result {-20.0 20.0}

test wakeups-missing-current {a missing sensor current fails} -body {
  set folder [wakeup_folder {10e-6 10e-6 10e-6}]
  file delete [file join $folder wakeup_20.wave]
  figures::wakeups $folder
} -returnCodes error -match glob -result {*wakeup_20.wave: missing}

test wave-short-line {a wave file with a short line fails} -body {
  figures::read_wave [case wave_short.wave]
} -returnCodes error -match glob -result {*line 3 has 2 values*}

test wave-good {a wave file is read by column} -body {
  dict get [figures::read_wave [case wave_good.wave]] a
} -result {0.0 0.5 1.0}

# first trial
test first-trial-both-signs {comp high is right for a positive input and wrong for a negative one} -body {
  list [dict get [figures::first_trial {comp 1.2 supply 1.2 input 1.5e-8}] wrong_decisions] \
       [dict get [figures::first_trial {comp 1.2 supply 1.2 input -1.5e-8}] wrong_decisions] \
       [dict get [figures::first_trial {comp 1e-6 supply 1.2 input -1.5e-8}] wrong_decisions] \
       [dict get [figures::first_trial {comp 1e-6 supply 1.2 input 1.5e-8}] wrong_decisions]
} -result {0 1 0 1}

test first-trial-near-zero {an input within an lsb of zero fails} -body {
  figures::first_trial {comp 1.2 supply 1.2 input 1e-10}
} -returnCodes error -match glob -result {*no sure decision}

test first-trial-missing {no comp fails} -body {
  figures::first_trial {supply 1.2 input 1.5e-8}
} -returnCodes error -match glob -result {*no value for comp*}

# trials 1 and 2 and vmid: 3.81 mV a step on 10.5 pF, trial 2 at code 96 after a kept msb
proc trials_case {} {
  return [dict create supply 1.0 input 1.01e-8 integrating 10.5e-12 first_residue 0.1234 \
    second_residue 1.2e-3 release_mid 0.554 standing_mid 0.512]
}

test trials-known {residues in mV and lsb, vmid against half the supply} -body {
  set result [figures::trials [trials_case] 97]
  list [format %.1f [dict get $result first_residue_mv]] [dict get $result second_level] \
    [format %.3f [dict get $result second_residue_lsb]] [format %.3f [dict get $result second_error_lsb]] \
    [format %.1f [dict get $result release_mid_offset_mv]] [format %.1f [dict get $result vmid_offset_mv]]
} -result {123.4 96 0.315 -0.005 54.0 12.0}

test trials-msb-low {a dropped msb puts trial 2 at code 32} -body {
  set values [trials_case]
  dict set values input -1.01e-8
  dict set values second_residue -1.2e-3
  set result [figures::trials $values 31]
  list [dict get $result second_level] [format %.3f [dict get $result second_error_lsb]]
} -result {32 0.005}

test trials-vmid-sign {vmid below half the supply reads negative} -body {
  set values [trials_case]
  dict set values standing_mid 0.488
  format %.1f [dict get [figures::trials $values 97] vmid_offset_mv]
} -result -12.0

test trials-missing {a missing vmid fails} -body {
  set values [trials_case]
  dict unset values release_mid
  figures::trials $values 97
} -returnCodes error -match glob -result {*no value for release_mid*}

test trials-garbled-capacitance {an integrating capacitance of zero fails} -body {
  set values [trials_case]
  dict set values integrating 0
  figures::trials $values 97
} -returnCodes error -match glob -result {*integrating capacitance 0 F*}

# a reading of 1113 us at 1.2 V drawing 0.7 uA, 0.9 uA during its first 160 us
test reading-known {time, wake-up power and energy of a reading} -body {
  set result [figures::reading {supply 1.2 wake_current -0.9e-6 reading_current -0.7e-6 reading_time 1113e-6 wake_time 160e-6}]
  list [format %.1f [dict get $result reading_time_us]] [format %.3f [dict get $result wake_power_uw]] \
    [format %.4f [dict get $result reading_energy_nj]]
} -result {1113.0 1.080 0.9349}

test reading-order {a wake-up longer than the reading fails} -body {
  figures::reading {supply 1.2 wake_current -0.9e-6 reading_current -0.7e-6 reading_time 100e-6 wake_time 160e-6}
} -returnCodes error -match glob -result {reading: *}

test reading-missing {a missing reading current fails} -body {
  figures::reading {supply 1.2 wake_current -0.9e-6 reading_time 1113e-6 wake_time 160e-6}
} -returnCodes error -match glob -result {*no value for reading_current*}

test kickback-known {kickback in mV, each input with its own sign} -body {
  set result [figures::kickback {kick_node_first -9.4e-3 kick_hold_first -6.6e-3 kick_node_last -7e-3 kick_hold_last -7.2e-3}]
  lmap name {kick_node_first_mv kick_hold_first_mv kick_node_last_mv kick_hold_last_mv} {format %.1f [dict get $result $name]}
} -result {-9.4 -6.6 -7.0 -7.2}

test kickback-missing {a missing hold reading fails} -body {
  figures::kickback {kick_node_first -9.4e-3 kick_node_last -7e-3 kick_hold_last -7.2e-3}
} -returnCodes error -match glob -result {*no value for kick_hold_first*}

# sleep
test sleep-sign {a supply source delivering 5 nA reads 5 nA} -body {
  format %.3f [dict get [figures::sleep [dict create current -5e-9 comp 1e-4 parked 1.32 supply 1.32]] iavdd_na]
} -result 5.000

test sleep-comp-floating {comp away from the rail fails} -body {
  figures::sleep [dict create current -5e-9 comp 0.6 parked 1.32 supply 1.32]
} -returnCodes error -match glob -result {*not forced low}

test sleep-awake {a macro not in power-down fails} -body {
  figures::sleep [dict create current -5e-9 comp 0 parked 0.01 supply 1.32]
} -returnCodes error -match glob -result {*pd is not asserted}

test sleep-missing {no current fails} -body {
  figures::sleep [dict create comp 0 parked 1.32 supply 1.32]
} -returnCodes error -match glob -result {*no value for current*}

set failures $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failures > 0}]
