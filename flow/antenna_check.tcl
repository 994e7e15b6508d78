foreach name {ODB ANTENNA_FILE} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "antenna_check: $name is not set"
    exit 1
  }
}

read_db $::env(ODB)
set nets [check_antennas -report_file $::env(ANTENNA_FILE).rpt]

set out [open $::env(ANTENNA_FILE) w]
puts $out "violating_nets $nets"
close $out
