# corner parasitics, slow on the maximum rules and fast on the minimum
foreach {corner rules} {slow max fast min} {
  set spef $::env(RESULTS_DIR)/6_final_$corner.spef
  extract_parasitics \
    -ext_model_file $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.$rules.calibre
  write_spef $spef
  read_spef -corner $corner $spef
}

# worst path of each group
foreach corner {slow fast} {
  set report $::env(REPORTS_DIR)/6_slack_$corner.rpt
  report_checks -corner $corner -path_delay max -group_path_count 1 -digits 4 > $report
  report_checks -corner $corner -path_delay min -group_path_count 1 -digits 4 >> $report
}
