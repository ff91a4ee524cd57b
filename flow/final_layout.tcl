# Layout checks on the final routed database, run by the flow's final report step before
# extraction (PRE_FINAL_REPORT_TCL): the extractor's RC segments confuse check_drc.
#   6_drc.rpt       the detailed router's DRC check of the final layout, fillers in
#   6_antenna.log   antenna check of the final layout

drt::check_drc -output_file $::env(REPORTS_DIR)/6_drc.rpt

set antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/6_antenna.log]
set fid [open $::env(REPORTS_DIR)/6_antenna.log a]
puts $fid "antenna_violating_nets = $antenna_nets"
close $fid
