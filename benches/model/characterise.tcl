#!/usr/bin/env tclsh
# block parameters of the real-number model, simulated at the corner of the run that calls it

source [file join [file dirname [file dirname [file normalize [info script]]]] rerun.tcl]

namespace eval characterise {
  variable here [file dirname [file normalize [info script]]]

  # every name of the parameter file, in its order, with its unit
  variable parameters {
    vdd V v_return V r_sensor ohm
    c_node F c_hold F
    i_up A i_down A slope_up A/V slope_down A/V
    leak_node A leak_hold A
    q0_rise C csw_rise F q0_fall C csw_fall F
    vos V noise_rms V
    v_div V r_th ohm r_th_clamp ohm c_mid F r_on ohm
  }

  # Each deck names the parameter whose line a rerun replaces and the values tried in turn.
  # A rerun moves the dpm edges, the strobe's rise or its fall by a few ns. None of these can
  # move a figure, but each takes Newton's iterations along another path through the edge where
  # a run stopped. The mid-rail deck has no transient and one attempt
  variable decks {
    midrail {outputs midrail.txt parameter load values {40n}}
    dac {outputs dac.txt parameter dpm_delay values {0 3n 6n 9n}}
    node {outputs node.txt parameter strobe_fall values {5n 7n 10n 13n}}
    noise {outputs {noise.txt noise.wave} parameter strobe_at values {20n 23n 26n 29n}}
  }

  # log lines that void a run, besides ngspice's own errors
  variable fatal {
    {^.*Warning from checkvalid.*$}
    {^.*failed!\s*$}
    {^.*source stepping failed.*$}
  }

  # lowest frequency of the noise integration, about one conversion's rate
  variable noise_floor 1e3

  # the input pair must carry at least this much for its drains to count as held
  variable least_drain_current 1e-7
}

proc characterise::number {text where} {
  if {![string is double -strict $text]} {
    error "$where: '$text' is not a number"
  }
  if {[catch {expr {double($text)}} value] || $value != $value || abs($value) > 1e300} {
    error "$where: '$text' is not finite"
  }
  return $value
}

# "name = value" lines as ngspice prints them, with the plot's name before a vector from
# another plot (const.supply)
proc characterise::read_results {path} {
  if {![file readable $path]} {
    error "$path: missing"
  }
  set channel [open $path]
  set lines [split [read $channel] "\n"]
  close $channel
  set values [dict create]
  foreach line $lines {
    if {[string trim $line] eq ""} continue
    if {![regexp {^\s*(?:[A-Za-z]+[0-9]*\.)?([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
      error "$path: unparsed line '$line'"
    }
    dict set values $name [number $value "$path: $name"]
  }
  return $values
}

proc characterise::require {values names where} {
  foreach name $names {
    if {![dict exists $values $name]} {
      error "$where: no value for $name"
    }
  }
}

proc characterise::positive {value name} {
  if {$value <= 0} {
    error "$name is [format %.4g $value], not positive"
  }
  return $value
}

# two frequency columns as wrdata writes them with wr_vecnames and wr_singlescale
proc characterise::read_spectrum {path} {
  if {![file readable $path]} {
    error "$path: missing"
  }
  set channel [open $path]
  set lines [split [string trim [read $channel]] "\n"]
  close $channel
  if {[lrange [lindex $lines 0] 0 end] ne {frequency inoise_spectrum}} {
    error "$path: no header 'frequency inoise_spectrum'"
  }
  set frequencies {}
  set densities {}
  set row 1
  foreach line [lrange $lines 1 end] {
    incr row
    if {[llength $line] != 2} {
      error "$path: line $row has [llength $line] values, not 2"
    }
    lappend frequencies [number [lindex $line 0] "$path: line $row"]
    lappend densities [number [lindex $line 1] "$path: line $row"]
  }
  return [list $frequencies $densities]
}

# capacitance from equal charges in and out: a steady leak adds the same step to both
# halves and cancels
proc characterise::capacitance {before high low charge} {
  set swing [expr {($high - $before) - ($low - $high)}]
  if {$swing <= 0} {
    error "probe swing of [format %.4g $swing] V, not positive"
  }
  return [expr {2 * $charge / $swing}]
}

# charge of one dpm edge, q = q0 + csw (V_dump - V_node), from runs at two levels of
# V_dump - V_node
proc characterise::transition {first first_level second second_level} {
  set span [expr {$second_level - $first_level}]
  if {abs($span) < 1e-3} {
    error "dump - node levels [format %.4g $first_level] and [format %.4g $second_level] V are too close"
  }
  set capacitance [expr {($second - $first) / $span}]
  return [list [expr {$first - $capacitance * $first_level}] $capacitance]
}

# level and Thevenin resistance from the load current out, none and in
proc characterise::thevenin {low zero high load} {
  positive $load load
  set resistance [expr {($high - $low) / (2 * $load)}]
  positive $resistance "Thevenin resistance"
  return [list $zero $resistance]
}

proc characterise::slope {low high swing} {
  positive $swing swing
  return [expr {($high - $low) / (2 * $swing)}]
}

# a density between two points of the spectrum, on log scales
proc characterise::interpolate {low high frequency} {
  lassign $low low_frequency low_density
  lassign $high high_frequency high_density
  set exponent [expr {log($high_density / $low_density) / log($high_frequency / $low_frequency)}]
  return [expr {$low_density * pow($frequency / $low_frequency, $exponent)}]
}

proc characterise::spectrum_points {frequencies densities floor bandwidth} {
  if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
    error "noise: [llength $frequencies] frequencies and [llength $densities] densities"
  }
  set points {}
  foreach frequency $frequencies density $densities {
    positive $density "noise density"
    if {[llength $points] > 0 && $frequency <= [lindex $points end 0]} {
      error "noise: frequencies do not rise at [format %.6g $frequency] Hz"
    }
    lappend points [list $frequency $density]
  }
  if {$bandwidth <= $floor} {
    error "noise: bandwidth [format %.4g $bandwidth] Hz is not above [format %.4g $floor] Hz"
  }
  if {[lindex $points 0 0] > $floor || [lindex $points end 0] < $bandwidth} {
    error "noise: the spectrum from [format %.4g [lindex $points 0 0]] to [format %.4g [lindex $points end 0]] Hz does not cover [format %.4g $floor] to [format %.4g $bandwidth] Hz"
  }
  return $points
}

# input-referred density (V/sqrt(Hz)) at one frequency of the spectrum
proc characterise::density_at {frequencies densities frequency} {
  set points [spectrum_points $frequencies $densities $frequency [expr {1.0001 * $frequency}]]
  foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
    if {[lindex $high 0] >= $frequency} {
      return [interpolate $low $high $frequency]
    }
  }
}

# rms of an input-referred density (V/sqrt(Hz)) from the floor to the bandwidth, each interval
# integrated as the power law through its ends, which is exact for white and for 1/f noise
proc characterise::noise_rms {frequencies densities floor bandwidth} {
  set points [spectrum_points $frequencies $densities $floor $bandwidth]
  set power 0.0
  foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
    if {[lindex $high 0] <= $floor || [lindex $low 0] >= $bandwidth} continue
    set start $low
    set stop $high
    if {[lindex $low 0] < $floor} {
      set start [list $floor [interpolate $low $high $floor]]
    }
    if {[lindex $high 0] > $bandwidth} {
      set stop [list $bandwidth [interpolate $low $high $bandwidth]]
    }
    lassign $start start_frequency start_density
    lassign $stop stop_frequency stop_density
    set ratio [expr {$stop_frequency / $start_frequency}]
    set exponent [expr {2 * log($stop_density / $start_density) / log($ratio) + 1}]
    if {abs($exponent) < 1e-9} {
      set part [expr {$start_density ** 2 * $start_frequency * log($ratio)}]
    } else {
      set part [expr {$start_density ** 2 * $start_frequency * (pow($ratio, $exponent) - 1) / $exponent}]
    }
    set power [expr {$power + $part}]
  }
  return [expr {sqrt($power)}]
}

# the figures of each deck

# The clamped Thevenin resistance is read at 10 kHz with the stiff divider switched in and node
# and hold left off vmid, since the model shares their charge at the clamp itself
proc characterise::midrail {values} {
  require $values {mid_low mid_zero mid_high mid_capacitance mid_conductance_clamp load return_level
    sensor_resistance supply} midrail
  lassign [thevenin [dict get $values mid_low] [dict get $values mid_zero] [dict get $values mid_high] [dict get $values load]] level resistance
  set clamped [positive [dict get $values mid_conductance_clamp] "clamped vmid conductance"]
  return [dict create v_div $level r_th $resistance r_th_clamp [expr {1.0 / $clamped}] \
    mid_capacitance [positive [dict get $values mid_capacitance] "vmid capacitance"] \
    v_return [dict get $values return_level] r_sensor [dict get $values sensor_resistance] \
    vdd [dict get $values supply]]
}

# Currents are positive in the direction that their names give, the source into the node and
# the sink out of it. The port capacitances are the mean of the two dpm states
proc characterise::dac {values} {
  set names {up_low up_mid up_high down_low down_mid down_high node_port_up node_port_down
    dump_port_up dump_port_down rise_above fall_above rise_below fall_below rise_above_level
    fall_above_level rise_below_level fall_below_level swing supply}
  require $values $names dac
  foreach name $names {
    set $name [dict get $values $name]
  }
  lassign [transition $rise_above $rise_above_level $rise_below $rise_below_level] q0_rise csw_rise
  lassign [transition $fall_above $fall_above_level $fall_below $fall_below_level] q0_fall csw_fall
  return [dict create \
    i_up [positive $up_mid "source current"] i_down [positive $down_mid "sink current"] \
    slope_up [slope $up_low $up_high $swing] slope_down [slope $down_low $down_high $swing] \
    q0_rise $q0_rise csw_rise $csw_rise q0_fall $q0_fall csw_fall $csw_fall \
    node_port [positive [expr {($node_port_up + $node_port_down) / 2}] "dac node port capacitance"] \
    dump_port [positive [expr {($dump_port_up + $dump_port_down) / 2}] "dac dump port capacitance"] \
    vdd $supply]
}

# Drift currents flow into node and hold and include the sensor's. Leakage is the current that
# leaves, with the sensor's resistor current taken out, since the model carries that resistor.
# The comparator offset is the node-to-hold difference at the flip as the model's node and hold
# would carry it, from the test charge and the drift over the time afloat, as in the offset bench
proc characterise::node {values return_level sensor_resistance} {
  set names {switch_resistance node_origin node_start node_end node_mean node_before node_high
    node_low hold_start hold_end hold_before hold_high hold_low drift_time probe_charge flip
    resolution span window floating supply}
  require $values $names node
  foreach name $names {
    set $name [dict get $values $name]
  }
  positive $drift_time "drift time"
  set node_capacitance [positive [capacitance $node_before $node_high $node_low $probe_charge] "node capacitance"]
  set hold_capacitance [positive [capacitance $hold_before $hold_high $hold_low $probe_charge] "hold capacitance"]
  set node_drift [expr {$node_capacitance * ($node_end - $node_start) / $drift_time}]
  set hold_drift [expr {$hold_capacitance * ($hold_end - $hold_start) / $drift_time}]
  set sensor [expr {($return_level - $node_origin - $node_mean) / $sensor_resistance}]

  # a flip at the end of the search range means the search never bracketed it
  if {abs($flip) + $resolution >= $span} {
    error "node: comparator flip at [format %.4g [expr {$flip * 1e9}]] nA lies at the end of the search range"
  }
  set offset [expr {($flip * $window + $node_drift * $floating) / $node_capacitance
    - $hold_drift * $floating / $hold_capacitance}]

  return [dict create node_capacitance $node_capacitance c_hold $hold_capacitance \
    leak_node [expr {$sensor - $node_drift}] leak_hold [expr {-$hold_drift}] \
    vos $offset r_on [positive $switch_resistance "reset switch resistance"] vdd $supply]
}

# noise of one decision: the density integrated from the floor to 1/(2 t_int)
proc characterise::noise {values frequencies densities} {
  variable noise_floor
  variable least_drain_current
  require $values {strobe_mid latch_start drain_level drain_current drain_split supply} noise
  set integration [expr {[dict get $values latch_start] - [dict get $values strobe_mid]}]
  positive $integration "integration time"
  if {abs([dict get $values drain_current]) < $least_drain_current} {
    error "noise: the input pair carries [format %.3g [dict get $values drain_current]] A, so its drains are not held"
  }
  if {abs([dict get $values drain_split]) > 1e-3} {
    error "noise: drains [format %.3g [dict get $values drain_split]] V apart, not balanced"
  }
  set bandwidth [expr {1 / (2 * $integration)}]
  set rms [noise_rms $frequencies $densities $noise_floor $bandwidth]

  return [dict create noise_rms $rms noise_density [density_at $frequencies $densities $bandwidth] noise_bandwidth $bandwidth \
    integration_time $integration vdd [dict get $values supply]]
}

# the parameter file's values from the figures of the four decks
proc characterise::parameters {midrail dac node noise} {
  variable parameters
  foreach part {dac node noise} {
    set supply [dict get [set $part] vdd]
    if {abs($supply - [dict get $midrail vdd]) > 1e-9} {
      error "$part deck ran at $supply V, the midrail deck at [dict get $midrail vdd] V"
    }
  }
  set values [dict create]
  foreach {name unit} $parameters {
    foreach part {midrail dac node noise} {
      if {[dict exists [set $part] $name]} {
        dict set values $name [dict get [set $part] $name]
      }
    }
  }
  dict set values c_node [expr {[dict get $node node_capacitance] + [dict get $dac node_port]}]
  dict set values c_mid [expr {[dict get $midrail mid_capacitance] + [dict get $dac dump_port]}]
  check $values
  return $values
}

# bounds that only a broken run can leave, each as {low high}, some in units of vdd
proc characterise::check {values} {
  variable parameters
  set vdd [dict get $values vdd]
  set bounds [dict create \
    vdd {0.5 2} v_return [list [expr {0.45 * $vdd}] [expr {0.55 * $vdd}]] r_sensor {1e8 1e10} \
    c_node {1e-12 1e-10} c_hold {1e-12 1e-10} c_mid {1e-12 1e-10} \
    i_up {1e-9 1e-7} i_down {1e-9 1e-7} slope_up {-1e-7 1e-7} slope_down {-1e-7 1e-7} \
    leak_node {-1e-8 1e-8} leak_hold {-1e-8 1e-8} \
    q0_rise {-1e-13 1e-13} csw_rise {-1e-13 1e-13} q0_fall {-1e-13 1e-13} csw_fall {-1e-13 1e-13} \
    vos {-0.05 0.05} noise_rms {1e-7 0.05} \
    v_div [list [expr {0.3 * $vdd}] [expr {0.7 * $vdd}]] r_th {1e3 1e8} r_th_clamp {1e3 1e8} r_on {10 1e7}]
  foreach {name unit} $parameters {
    if {![dict exists $values $name]} {
      error "no value for $name"
    }
    set value [number [dict get $values $name] $name]
    lassign [dict get $bounds $name] low high
    if {$value < $low || $value > $high} {
      error "$name = [format %.4g $value] $unit lies outside [format %.4g $low] to [format %.4g $high]"
    }
  }
}

proc characterise::write_params {path values {notes {}}} {
  variable parameters
  check $values
  set lines {
    "# necia model parameters, SI units"
    "# The dac drives +(i_up + slope_up (V_node - vmid)) into the node while dpm is 0 and"
    "# -(i_down + slope_down (V_node - vmid)) while dpm is 1, and the dump takes the complement"
    "# from vmid. leak_node and leak_hold leave node and hold, the sensor's resistor excluded."
    "# Each dpm edge adds q0 + csw (V_dump - V_node) to the node. comp is high when"
    "# V_node - V_hold > vos. noise_rms is an estimate from .noise."
  }
  foreach note $notes {
    lappend lines "# $note"
  }
  foreach {name unit} $parameters {
    lappend lines "$name = [format %.10g [dict get $values $name]]"
  }
  set channel [open $path w]
  puts $channel [join $lines "\n"]
  close $channel
  return $path
}

# every name exactly once, each a finite number, and no other name
proc characterise::read_params {path} {
  variable parameters
  if {![file readable $path]} {
    error "$path: missing"
  }
  set channel [open $path]
  set lines [split [read $channel] "\n"]
  close $channel
  set values [dict create]
  set row 0
  foreach line $lines {
    incr row
    if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
    if {![regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
      error "$path: line $row unparsed: '$line'"
    }
    if {![dict exists $parameters $name]} {
      error "$path: line $row names no parameter: $name"
    }
    if {[dict exists $values $name]} {
      error "$path: line $row gives $name a second time"
    }
    dict set values $name [number $value "$path: line $row, $name"]
  }
  foreach {name unit} $parameters {
    if {![dict exists $values $name]} {
      error "$path: no value for $name"
    }
  }
  return $values
}

# running the decks

# a run either writes its results, stops on a time step, or fails
proc characterise::outcome {log output} {
  variable fatal
  if {[regexp $rerun::stop_pattern $log]} {
    return stopped
  }
  foreach pattern $fatal {
    if {[regexp -line $pattern $log message]} {
      error "ngspice: [string trim $message]"
    }
  }
  return [rerun::outcome $log $output]
}

proc characterise::simulate {folder name} {
  variable here
  variable decks
  set deck [dict get $decks $name]
  set template [rerun::read_file [file join $here $name.sp]]
  set values [dict get $deck values]
  set outputs {}
  foreach output [dict get $deck outputs] {
    lappend outputs [file join $folder $output]
  }
  set reruns 0
  foreach value $values {
    set text [rerun::deck $template $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
      [dict get $deck parameter] [lindex $values 0] $value]
    set file model_${name}_$reruns
    set channel [open [file join $folder $file.sp] w]
    puts $channel $text
    close $channel
    file delete {*}$outputs
    set start [pwd]
    cd $folder
    catch {exec ngspice -b $file.sp >& $file.log < /dev/null}
    cd $start
    set log [rerun::read_file [file join $folder $file.log]]
    set written [lindex $outputs 0]
    foreach output $outputs {
      if {![file exists $output]} {
        set written ""
      }
    }
    if {[outcome $log $written] eq "done"} {
      return [list [read_results [lindex $outputs 0]] $reruns]
    }
    incr reruns
  }
  error "$name: every one of [llength $values] attempts stopped on a time step"
}

proc characterise::run {folder} {
  foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists ::env($name)]} {
      error "$name is not set"
    }
  }
  set folder [file normalize $folder]
  file mkdir $folder
  set reruns 0
  foreach name {midrail dac node noise} {
    lassign [simulate $folder $name] results($name) count
    incr reruns $count
  }
  set midrail [midrail $results(midrail)]
  set dac [dac $results(dac)]
  set node [node $results(node) [dict get $midrail v_return] [dict get $midrail r_sensor]]
  lassign [read_spectrum [file join $folder noise.wave]] frequencies densities
  set noise [noise $results(noise) $frequencies $densities]
  set values [parameters $midrail $dac $node $noise]

  variable noise_floor
  set notes {}
  if {[info exists ::env(SIGNOFF_CORNER)]} {
    lappend notes "corner $::env(SIGNOFF_CORNER)"
  }
  lappend notes \
    "noise: [format %.4g [dict get $noise noise_density]] V/sqrt(Hz) at the bandwidth of [format %.4g [dict get $noise noise_bandwidth]] Hz, t_int [format %.4g [dict get $noise integration_time]] s, from [format %.4g $noise_floor] Hz" \
    "reruns after a time step stop: $reruns"
  set path [write_params [file join $folder model_params.txt] $values $notes]
  variable last [dict create noise_density [dict get $noise noise_density] \
    noise_bandwidth [dict get $noise noise_bandwidth] reruns $reruns]
  return $path
}

proc characterise::main {arguments} {
  variable parameters
  variable last
  if {[llength $arguments] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
    lappend arguments $::env(SIGNOFF_DIR)
  }
  if {[llength $arguments] != 1} {
    error "usage: characterise.tcl \[FOLDER\], the folder defaulting to SIGNOFF_DIR"
  }
  set values [read_params [run [lindex $arguments 0]]]
  foreach {name unit} $parameters {
    puts "$name = [format %.6g [dict get $values $name]]"
  }
  dict for {name value} $last {
    puts "$name = [format %.6g $value]"
  }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
  if {[catch {characterise::main $argv} message]} {
    puts stderr "characterise: $message"
    exit 1
  }
}
