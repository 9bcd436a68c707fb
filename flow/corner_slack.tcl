# Worst slack of the routed design at one corner, with its parasitics
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

foreach kind {max min} {
  report_checks -path_delay $kind -format full_clock_expanded

  # CLKC gating check, the data check on the gate
  # A new search frees the path ends, so they are read before any report.
  set gating {}
  foreach path_end [find_timing_paths -path_delay $kind -group_path_count 10000 -endpoint_path_count 1] {
    if {[$path_end is_data_check]} {
      lappend gating [list [$path_end pin] [$path_end slack] [[$path_end target_clk_edge] transition]]
    }
  }
  foreach check $gating {
    report_checks -to [lindex $check 0] -path_delay $kind -format full_clock_expanded
    puts "gating slack $kind [sta::format_time [lindex $check 1] 4] at CLK [lindex $check 2]"
  }

  report_worst_slack -$kind -digits 4
}
