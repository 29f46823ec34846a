# Flow figures from the OpenSTA reports of both corners and the final DRC check

# name = number lines, each name exactly once
proc read_figures {path names} {
  if {![file exists $path]} {
    error "$path: missing"
  }
  set file [open $path]
  set text [read $file]
  close $file

  set figures [dict create]
  foreach line [split $text \n] {
    if {[string trim $line] eq ""} continue
    if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
      error "$path: unreadable line '$line'"
    }
    if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
      error "$path: $name is not a number: '$value'"
    }
    if {[dict exists $figures $name]} {
      error "$path: $name given twice"
    }
    dict set figures $name $value
  }
  foreach name $names {
    if {![dict exists $figures $name]} {
      error "$path: no $name"
    }
  }
  return $figures
}

# Entries of a detailed-router DRC report: a type line, then its sources and box
proc count_violations {path} {
  if {![file exists $path]} {
    error "$path: missing"
  }
  set file [open $path]
  set lines [split [string trimright [read $file] \n] \n]
  close $file

  set count 0
  set expect type
  foreach line $lines {
    switch -- $expect {
      type {
        if {$line eq ""} continue
        if {![string match "violation type: *" $line]} {
          error "$path: expected a violation type, read '$line'"
        }
        incr count
        set expect sources
      }
      sources {
        if {![string match "*srcs:*" $line]} {
          error "$path: expected the sources of entry $count, read '$line'"
        }
        set expect box
      }
      box {
        if {![regexp {bbox = \(.*\) - \(.*\) on Layer \S+} $line]} {
          error "$path: expected the box of entry $count, read '$line'"
        }
        set expect type
      }
    }
  }
  if {$expect ne "type"} {
    error "$path: entry $count is cut short"
  }
  return $count
}

proc worst {values} {
  return [tcl::mathfunc::min {*}$values]
}

proc flow_figures {slow fast drc_report drc_summary} {
  set names {setup_slack_ns hold_slack_ns}
  set corners [dict create slow [read_figures $slow $names] fast [read_figures $fast $names]]
  set drc [read_figures $drc_summary {drc_markers antenna_nets}]

  set entries [count_violations $drc_report]
  if {$entries != [dict get $drc drc_markers]} {
    error "$drc_report: $entries entries against [dict get $drc drc_markers] markers"
  }

  set result {}
  foreach name $names {
    set values {}
    dict for {corner figures} $corners {
      set value [dict get $figures $name]
      # OpenSTA gives 1e30 where no path is constrained
      if {abs($value) > 1e3} {
        error "$name at $corner is $value: no constrained path"
      }
      lappend values $value
      lappend result [string map [list _ns _${corner}_ns] $name] $value
    }
    lappend result $name [worst $values]
  }
  lappend result drc_markers $entries antenna_nets [dict get $drc antenna_nets]
  lappend result route_violations [expr {$entries + [dict get $drc antenna_nets]}]
  return $result
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
  if {[llength $::argv] != 4} {
    puts stderr "usage: figures.tcl STA_SLOW STA_FAST DRC_REPORT DRC_SUMMARY"
    exit 2
  }
  if {[catch {flow_figures {*}$::argv} result]} {
    puts stderr "flow figures: $result"
    exit 1
  }
  foreach {name value} $result {
    puts "$name = $value"
  }
}
