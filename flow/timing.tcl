# Routed logic timing at one corner

foreach name {FLOW_CORNER FLOW_LIBERTY FLOW_RESULTS FLOW_SDC FLOW_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}

# Load the routed logic with the corner's Liberty and the extracted wires
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Write the worst paths for the reader
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $::env(FLOW_REPORT)
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 >> $::env(FLOW_REPORT)
check_setup -verbose >> $::env(FLOW_REPORT)

# Print the figures
puts "corner $::env(FLOW_CORNER)"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
