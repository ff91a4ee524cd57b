# Slack at each Liberty corner on the final routed database, run by the flow's final report
# step after extraction (POST_FINAL_REPORT_TCL), with the SDC's derates.
#   6_corners.rpt   worst setup and worst hold slack at each corner, in ns

set fid [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $fid [format "%s setup_ns = %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $fid [format "%s hold_ns = %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
close $fid
