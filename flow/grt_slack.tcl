# Slack after global routing

# The flow repairs timing for the last time in this step, so the bench reads this
# report before it starts detailed routing.
source [file join [file dirname [info script]] slack.tcl]
write_corner_slacks $::env(REPORTS_DIR)/5_1_slack.rpt
