# Worst slack at each corner

# Write one section a corner, and close with an end line
# report_worst_slack takes no corner here, so each corner's scene is asked directly.
proc write_corner_slacks {path} {
  file delete -force $path
  sta::redirect_file_append_begin $path
  report_units
  foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    sta::report_line "corner $corner"
    sta::report_line "worst slack max [sta::format_time [sta::worst_slack_scene $scene max] 4]"
    sta::report_line "worst slack min [sta::format_time [sta::worst_slack_scene $scene min] 4]"
  }
  sta::report_line "end"
  sta::redirect_file_end
}
