# Slack and power after the final extraction

source [file join [file dirname [info script]] slack.tcl]
write_corner_slacks $::env(REPORTS_DIR)/6_slack.rpt

# Write the power estimate of each corner under its own heading
set power_report $::env(REPORTS_DIR)/6_power.rpt
file delete -force $power_report
foreach corner $::env(CORNERS) {
  set handle [open $power_report a]
  puts $handle "Corner: $corner"
  close $handle
  report_power -corner $corner >> $power_report
}
