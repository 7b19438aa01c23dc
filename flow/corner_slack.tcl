set filename $::env(REPORTS_DIR)/6_finish.rpt

proc section { filename title } {
  set out [open $filename a]
  puts $out "\n=========================================================================="
  puts $out "finish $title"
  puts $out "--------------------------------------------------------------------------"
  close $out
}

# report_units takes no redirection
section $filename "report_units"
sta::redirect_file_append_begin $filename
report_units
sta::redirect_file_end

# CORNER PATHS
# The stock report gives one worst slack over both corners and one worst hold path, so
# each corner's worst setup and hold paths are added in the flow's own section format.
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    section $filename "report_checks -path_delay $delay -corner $corner"
    report_checks -path_delay $delay -corner $corner -digits 3 \
      -fields {slew cap input net fanout} -format full_clock_expanded >> $filename
  }
}

# OVERALL WORST
foreach delay {max min} {
  section $filename "report_worst_slack -$delay"
  report_worst_slack -$delay -digits 3 >> $filename
}
