# worst setup and hold slack at each corner
set fid [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $fid [format "%s setup_ns = %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $fid [format "%s hold_ns = %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
close $fid
