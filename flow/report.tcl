# Routed trimseq at one corner

set results $::env(FLOW_RESULTS)

# Load the routed design with its extraction
foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Report the worst paths and electrical limits
report_checks -path_delay max -format full_clock_expanded -fields {slew capacitance fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew capacitance fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Count antenna violations of the routed nets
puts "antenna violations: [check_antennas]"
