# CORNER SLACKS
# report_worst_slack takes the worst of every corner loaded, so the worst path
# of each group is printed for each corner on its own.
foreach corner $::env(CORNERS) {
    puts "hibex_logic $corner setup"
    report_checks -path_delay max -scenes $corner -format slack_only -digits 3
    puts "hibex_logic $corner hold"
    report_checks -path_delay min -scenes $corner -format slack_only -digits 3
}

# CLOCKS
report_clock_properties
