# ==============================================================================
# sta.tcl  slack or power of the routed sequencer at one corner
# ==============================================================================

# ------------------------------------------------------------------------------
# Design at the corner
# ------------------------------------------------------------------------------

read_liberty $::env(FLOW_LIBERTY)
read_db      $::env(FLOW_ODB)
read_spef    $::env(FLOW_SPEF)
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

set reports $::env(FLOW_REPORTS)

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

if { $::env(FLOW_CHECK) == "slack" } {
  report_checks -path_delay max -group_path_count 5 > $reports/setup_paths.rpt
  report_checks -path_delay min -group_path_count 5 > $reports/hold_paths.rpt
  report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical.rpt
  report_worst_slack -max
  report_worst_slack -min
} else {
  # Power is quoted in lock, where fb and fbq run at 50 MHz rather than at
  # the band search's fastest rate that the constraints time.
  create_clock -name fb  -period 20.0 [get_ports fb]
  create_clock -name fbq -period 20.0 [get_ports fbq]
  set_propagated_clock [all_clocks]
  report_power
}
