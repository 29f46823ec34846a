# Tests of the flow's figure reader on the cases in tests/cases/flow
source [file join [file dirname [info script]] .. .. flow figures.tcl]
set cases [file join [file dirname [info script]] .. cases flow]
set failures 0

proc check {name expected script} {
  global failures
  if {[catch {uplevel 1 $script} result]} {
    set result "error: $result"
  }
  if {$result eq $expected} {
    puts "pass: $name"
  } else {
    puts "FAIL: $name: expected '$expected', got '$result'"
    incr failures
  }
}

proc fails {name script} {
  global failures
  if {[catch {uplevel 1 $script} result]} {
    puts "pass: $name ($result)"
  } else {
    puts "FAIL: $name: no error, got '$result'"
    incr failures
  }
}

proc figure {result name} {
  return [dict get $result $name]
}

# Known answers
check "twelve violations in a real report" 12 {count_violations $cases/drc_twelve.rpt}
check "empty report" 0 {count_violations $cases/drc_empty.rpt}

# Worst of the corners, each order
set result [flow_figures $cases/sta_setup_worse.txt $cases/sta_hold_worse.txt $cases/drc_twelve.rpt $cases/drc_twelve.txt]
check "setup worse at slow" -0.1234 {figure $result setup_slack_ns}
check "hold worse at fast" 0.0500 {figure $result hold_slack_ns}
check "setup at fast kept" 0.4000 {figure $result setup_slack_fast_ns}
check "violations" 12 {figure $result route_violations}
set result [flow_figures $cases/sta_hold_worse.txt $cases/sta_setup_worse.txt $cases/drc_empty.rpt $cases/drc_clean_two_antennas.txt]
check "setup worse at fast" -0.1234 {figure $result setup_slack_ns}
check "hold worse at slow" 0.0500 {figure $result hold_slack_ns}
check "antennas count" 2 {figure $result route_violations}

# Garbled or missing inputs
fails "slack not a number" {read_figures $cases/sta_garbled.txt {setup_slack_ns hold_slack_ns}}
fails "no hold slack" {read_figures $cases/sta_no_hold.txt {setup_slack_ns hold_slack_ns}}
fails "setup slack twice" {read_figures $cases/sta_twice.txt {setup_slack_ns hold_slack_ns}}
fails "missing report" {read_figures $cases/sta_none.txt {setup_slack_ns}}
fails "unconstrained" {flow_figures $cases/sta_unconstrained.txt $cases/sta_hold_worse.txt $cases/drc_empty.rpt $cases/drc_clean_two_antennas.txt}
fails "entry cut short" {count_violations $cases/drc_cut.rpt}
fails "missing DRC report" {count_violations $cases/drc_none.rpt}
fails "markers disagree" {flow_figures $cases/sta_setup_worse.txt $cases/sta_hold_worse.txt $cases/drc_twelve.rpt $cases/drc_eleven.txt}
fails "report without summary" {flow_figures $cases/sta_setup_worse.txt $cases/sta_hold_worse.txt $cases/drc_empty.rpt $cases/drc_none.txt}

puts "flow reader: $failures failed"
exit [expr {$failures > 0}]
