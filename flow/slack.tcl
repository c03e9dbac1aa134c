# Worst slack of the routed block at one corner

foreach name {LIBERTY ODB SDC SPEF} {
  if { ![info exists ::env($name)] || ![file exists $::env($name)] } {
    puts stderr "slack: $name is not set or its file is missing"
    exit 1
  }
}

# Load one corner with the final parasitics
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# Report the parasitics and the worst paths
report_parasitic_annotation
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
