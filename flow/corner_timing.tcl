# SESSION
foreach name {CORNER LIBERTY ODB SDC RC_RULES SPEF SLACK_FILE} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "corner_timing: $name is not set"
    exit 1
  }
}

read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
if {[llength [all_clocks]] == 0} {
  puts stderr "corner_timing: no clock in $::env(SDC)"
  exit 1
}

# PARASITICS
# The timer sees no wires after extract_parasitics alone, so the SPEF is written
# and read back.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RC_RULES)
write_spef $::env(SPEF)
read_spef $::env(SPEF)

# TIMING
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
report_checks -path_delay max -format full_clock_expanded -digits 3 > $::env(SLACK_FILE).setup.rpt
report_checks -path_delay min -format full_clock_expanded -digits 3 > $::env(SLACK_FILE).hold.rpt

set out [open $::env(SLACK_FILE) w]
puts $out "corner $::env(CORNER)"
puts $out "setup_slack_s $setup"
puts $out "hold_slack_s $hold"
close $out
