package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set ::env(FLOW_HOME) /nonexistent
set ::signoff_tcl_test 1
source [file join $here .. flow signoff.tcl]

# timing queries answered from a table of slacks per clock
proc get_clocks {name} { return $name }
proc find_timing_paths {args} {
  set clock [lindex $args [expr {[lsearch $args -to] + 1}]]
  if {![dict exists $::slacks $clock]} { return {} }
  return [list [dict get $::slacks $clock]]
}
proc get_property {path property} { return $path }

test worst-first "the smaller slack wins when it comes first" -body {
  set ::slacks {phi1 -0.25 phi2 3.5}
  worst_slack slow max
} -result -0.25

test worst-second "the smaller slack wins when it comes second" -body {
  set ::slacks {phi1 3.5 phi2 -0.25}
  worst_slack slow max
} -result -0.25

test no-paths "a clock with no timed path fails" -body {
  set ::slacks {phi1 3.5}
  worst_slack fast min
} -returnCodes error -result "no min paths to phi2 at corner fast"

test infinite "an infinite slack fails" -body {
  set ::slacks {phi1 1e30 phi2 3.5}
  worst_slack fast max
} -returnCodes error -match glob -result "unusable max slack*"

test garbled "a slack that is no number fails" -body {
  set ::slacks {phi1 INF phi2 3.5}
  worst_slack fast max
} -returnCodes error -match glob -result "unusable max slack*"

test router-two "two violations in the router's report" -body {
  router_violations [file join $here cases route_drc_two.rpt]
} -result 2

test router-clean "an empty report counts none" -body {
  router_violations [file join $here cases route_drc_clean.rpt]
} -result 0

test router-missing "a missing report fails" -body {
  router_violations [file join $here cases no_such.rpt]
} -returnCodes error -match glob -result "missing router DRC report*"

cleanupTests
