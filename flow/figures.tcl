# Tacmir routed-logic figures

# Load one Liberty corner, the routed database, the constraints and the extracted parasitics
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc flow/tacmir_logic.sdc
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

set report $::env(FLOW_REPORT)
puts "figures: $::env(FLOW_CORNER) corner from [file tail $::env(FLOW_LIBERTY)]"

if { $::env(FLOW_CORNER) eq "typical" } {
  # Set conversion activity: CLK at 25 MHz, each comparator output 0.5 transitions a clock
  # (the most a thermometer bit makes over independent uniform samples), RST_N held.
  # Propagated from these, the controller stays idle, as it is after CAL_DONE.
  set_power_activity -input_ports [get_ports {c[*]}] -activity 0.5
  set_power_activity -input_ports [get_ports rst_n] -activity 0.0
  report_power -digits 6 > $report
} else {
  # Report worst setup and hold slack, then the paths behind them
  report_worst_slack -max -digits 4 > $report
  report_worst_slack -min -digits 4 >> $report
  report_checks -path_delay max -fields {slew capacitance} -digits 4 >> $report
  report_checks -path_delay min -fields {slew capacitance} -digits 4 >> $report
}
