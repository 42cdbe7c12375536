proc start_report {path} {
  set channel [open $path w]
  close $channel
}

proc start_section {path title} {
  set channel [open $path a]
  puts $channel "section $title"
  close $channel
}

# worst path of each check at each corner, in sections that flow/figures.tcl reads
set report [file join $::env(REPORTS_DIR) necia_corners.rpt]
start_report $report
foreach corner $::env(CORNERS) {
  foreach {check delay group} {
    setup max clk
    hold min clk
    recovery max asynchronous
    removal min asynchronous
  } {
    start_section $report "$check $corner"
    report_checks -scenes $corner -path_delay $delay -path_group $group \
      -format full_clock_expanded -fields {slew cap input} -digits 3 >> $report
  }
}

# longest register to register paths at the slow corner, by launch and capture edge
set paths [file join $::env(REPORTS_DIR) necia_paths.rpt]
start_report $paths
foreach {launch capture} {rise rise rise fall fall rise} {
  start_section $paths "$launch to $capture"
  report_checks -scenes slow -path_delay max -path_group clk \
    -from [all_registers -${launch}_clock clk -clock_pins] \
    -to [all_registers -${capture}_clock clk -data_pins] -format full -digits 3 >> $paths
}

# release of rst_n and sleep at the registers that they reset
foreach corner $::env(CORNERS) {
  foreach {check delay} {recovery max removal min} {
    start_section $paths "$check from rst_n and sleep at $corner"
    report_checks -scenes $corner -path_delay $delay -path_group asynchronous \
      -from [get_ports {rst_n sleep}] -format end -group_path_count 4 -digits 3 >> $paths
  }
}
