# Sign-off figures of caudal_seq from the routed database

set root [file normalize [file join [file dirname [info script]] ..]]
set lib_dir $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set results $root/build/flow/results/ihp-sg13g2/caudal_seq/base
set reports $root/build/flow/reports/ihp-sg13g2/caudal_seq/base
set work $root/build/flow/signoff
set derate_pct 5

set liberty {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

proc existing {path} {
  if {![file isfile $path] || [file size $path] == 0} {
    error "missing or empty: $path"
  }
  return $path
}

# Worst slack of one corner and check type over both clocks. A clock without
# a single timed endpoint is an error, because its slack would read as infinite.
proc worst_slack {corner delay} {
  set worst {}
  foreach clock {phi1 phi2} {
    set paths [find_timing_paths -path_delay $delay -corner $corner \
                 -to [get_clocks $clock] -group_path_count 1 -sort_by_slack]
    if {[llength $paths] == 0} {
      error "no $delay paths to $clock at corner $corner"
    }
    set slack [get_property [lindex $paths 0] slack]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
      error "unusable $delay slack '$slack' to $clock at corner $corner"
    }
    if {$worst eq {} || $slack < $worst} {
      set worst $slack
    }
  }
  return $worst
}

# Violations listed in the detailed router's report; the file must exist
proc router_violations {path} {
  if {![file isfile $path]} {
    error "missing router DRC report: $path"
  }
  set channel [open $path]
  set count [regexp -all {violation type} [read $channel]]
  close $channel
  return $count
}

proc count_markers {block category} {
  set found [$block findMarkerCategory $category]
  if {$found eq "NULL" || $found eq ""} {
    error "no marker category $category after the DRC check"
  }
  return [$found getMarkerCount]
}

proc run {} {
  global root lib_dir results reports work derate_pct liberty
  file mkdir $work

  # design and corners
  define_corners {*}[dict keys $liberty]
  dict for {corner file} $liberty {
    read_liberty -corner $corner [existing $lib_dir/$file]
  }
  read_db [existing $results/6_final.odb]
  set block [ord::get_db_block]
  read_sdc [existing $root/flow/constraint.sdc]
  set_propagated_clock [all_clocks]
  set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
  set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}]

  set spef [existing $results/6_final.spef]
  foreach corner [dict keys $liberty] {
    read_spef -corner $corner $spef
  }

  # Every driver must carry parasitics. The tree's dummy loads drive no net, so they are let through.
  report_parasitic_annotation -report_unannotated > $work/annotation.rpt
  set channel [open [existing $work/annotation.rpt]]
  set lines [split [read $channel] \n]
  close $channel
  foreach line $lines {
    set pin [string trim $line]
    if {$pin eq "" || [string match "Found *" $pin]} {
      continue
    }
    set iterm [$block findITerm $pin]
    if {$iterm eq "NULL" || [$iterm getNet] ne "NULL"} {
      error "no parasitics on the net of $pin"
    }
  }

  # timing
  set figures {}
  foreach corner [dict keys $liberty] {
    set setup [worst_slack $corner max]
    set hold [worst_slack $corner min]
    lappend figures "corner = $corner"
    lappend figures [format "setup_slack_ns = %.3f" $setup]
    lappend figures [format "hold_slack_ns = %.3f" $hold]
    report_checks -path_delay max -corner $corner -group_path_count 3 \
      -format full_clock_expanded > $work/setup_$corner.rpt
    report_checks -path_delay min -corner $corner -group_path_count 3 \
      -format full_clock_expanded > $work/hold_$corner.rpt
  }
  lappend figures "derate_pct = $derate_pct"

  # The router leaves an empty report when it ends clean, so the count comes
  # from a fresh check of the final database, and the report only has to exist.
  set router_count [router_violations $reports/5_route_drc.rpt]
  drt::check_drc -output_file $work/drc.rpt -marker_name signoff_drc
  set check_count [count_markers $block signoff_drc]
  lappend figures "route_violations = [expr {max($router_count, $check_count)}]"

  # cells without fill
  set cells 0
  foreach inst [$block getInsts] {
    if {![[$inst getMaster] isFiller]} {
      incr cells
    }
  }
  if {$cells == 0} {
    error "no cells in $results/6_final.odb"
  }
  lappend figures "cells = $cells"

  puts ""
  puts [join $figures \n]
}

# The tests source this file for its procedures alone.
if {![info exists ::signoff_tcl_test]} {
  if {[catch run message]} {
    puts stderr "signoff.tcl: $message"
    exit 1
  }
}
