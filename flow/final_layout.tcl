# run before extraction: the extractor's RC segments confuse check_drc
drt::check_drc -output_file $::env(REPORTS_DIR)/6_drc.rpt

set antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/6_antenna.log]
set fid [open $::env(REPORTS_DIR)/6_antenna.log a]
puts $fid "antenna_violating_nets = $antenna_nets"
close $fid
