# Design rules of the final layout, fill included, by the detailed router's checker
read_db $env(ODB)
if {![design_is_routed]} {
  error "the final design has unrouted nets"
}

drt::check_drc -output_file $env(REPORT)
set category [[ord::get_db_block] findMarkerCategory DRC]
set markers [expr {$category eq "NULL" ? 0 : [$category getMarkerCount]}]
set antennas [check_antennas]

# The marker count lets the reader tell an empty report from a lost one
set summary [open $env(SUMMARY) w]
puts $summary "drc_markers = $markers"
puts $summary "antenna_nets = $antennas"
close $summary
