# CORNER SLACKS
# report_worst_slack takes the worst of every corner loaded, so each corner's
# worst path of every group is printed on its own.
foreach corner $::env(CORNERS) {
    puts "hibex_logic corner $corner"
    report_checks -path_delay max -scenes $corner -format slack_only
    report_checks -path_delay min -scenes $corner -format slack_only
}

# CLOCKS
report_clock_properties
