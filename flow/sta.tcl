# ------------------------------------------------------------------------------
# sta.tcl  routed sequencer's slack and power at one corner
# ------------------------------------------------------------------------------

# One corner a session, so that no clock latency mixes two corners
set corner $::env(SEQ_CORNER)
set report $::env(REPORTS_DIR)/seq_$corner.rpt
set liberty $::env([string toupper $corner]_LIB_FILES)

read_liberty $liberty
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set stream [open $report w]
puts $stream "corner $corner"
puts $stream "liberty $liberty"
close $stream

report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -group_path_count 3 -digits 4 -fields {slew cap fanout} >> $report
report_checks -path_delay min -group_path_count 3 -digits 4 -fields {slew cap fanout} >> $report
report_power -digits 6 >> $report
