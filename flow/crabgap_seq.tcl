# crabgap_seq through the kit's stock OpenROAD flow, then its routing and slack figures
#   tclsh flow/crabgap_seq.tcl [RUN_FOLDER]    (default $SIGNOFF_DIR, else the current folder)
# openroad sources this same file once for each corner to take the slacks.

set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname $flow_dir]
set design crabgap_seq

proc fail {message} {
  puts stderr "$::design flow: $message"
  exit 1
}

proc read_text {path} {
  if {![file isfile $path]} {
    fail "missing $path"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# Timing at one corner, in openroad
proc corner_timing {library results} {
  read_liberty $library
  read_db $results/6_final.odb
  set ::clock_tree_built 1
  read_sdc $::flow_dir/$::design.sdc
  set_propagated_clock [all_clocks]
  read_spef $results/6_final.spef

  # CTS leaves its dummy clock loads with an open output, so only a driver with loads
  # must be annotated.
  sta::redirect_string_begin
  report_parasitic_annotation -report_unannotated
  set annotation [sta::redirect_string_end]
  foreach {line pin} [regexp -all -inline -line {^ (\S+)$} $annotation] {
    set net [get_nets -quiet -of_objects [get_pins $pin]]
    if {$net in {"" NULL}} {
      continue
    }
    if {[llength [get_pins -quiet -of_objects $net -filter "direction == input"]]} {
      fail "no parasitics for $pin"
    }
  }

  sta::redirect_string_begin
  check_setup -verbose
  set problems [string trim [sta::redirect_string_end]]
  if {$problems ne ""} {
    fail "check_setup:\n$problems"
  }

  set setup [worst_slack -max]
  set hold [worst_slack -min]
  foreach slack [list $setup $hold] {
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
      fail "no slack found ($slack)"
    }
  }
  puts [format "corner_figure setup %.3f" $setup]
  puts [format "corner_figure hold %.3f" $hold]

  # The derate as applied: the worst paths' arrivals against the same paths without it
  foreach {delay name} {max late min early} {
    set path [lindex [get_property [lindex [find_timing_paths -path_delay $delay] 0] points] end]
    set endpoint [get_property $path pin]
    set derated($name) [get_property $path arrival]
    set points($name) [list $delay $endpoint]
  }
  unset_timing_derate
  foreach name {late early} {
    lassign $points($name) delay endpoint
    set path [lindex [find_timing_paths -path_delay $delay -to $endpoint] 0]
    set plain [get_property [lindex [get_property $path points] end] arrival]
    if {!($plain > 0)} {
      fail "no $name arrival at [get_full_name $endpoint]"
    }
    set percent($name) [expr {abs($derated($name) / $plain - 1.0) * 100.0}]
  }
  puts [format "corner_figure derate %.2f" [expr {min($percent(late), $percent(early))}]]
}

if {[info exists ::env(CRABGAP_STA_LIBRARY)]} {
  if {[catch {corner_timing $::env(CRABGAP_STA_LIBRARY) $::env(CRABGAP_STA_RESULTS)} message]} {
    fail $message
  }
  exit 0
}

if {![info exists ::env(FLOW_HOME)] || ![file isfile $::env(FLOW_HOME)/Makefile]} {
  fail "no ORFS under FLOW_HOME"
}

# Run folder
if {$argc > 0} {
  set run [lindex $argv 0]
} elseif {[info exists ::env(SIGNOFF_DIR)]} {
  set run $::env(SIGNOFF_DIR)
} else {
  set run [pwd]
}
file mkdir $run
set run [file normalize $run]
set work $run/orfs
file delete -force $work
set make_args [list -C $::env(FLOW_HOME) DESIGN_CONFIG=$flow_dir/config.mk \
  WORK_HOME=$work CRABGAP_ROOT=$root NUM_CORES=2]

# Flow
set started [clock seconds]
if {[catch {exec make {*}$make_args finish >& $run/flow.log}]} {
  fail "the flow stopped, see $run/flow.log:\n[join [lrange [split [read_text $run/flow.log] \n] end-20 end] \n]"
}
set results $work/results/ihp-sg13g2/$design/base
set reports $work/reports/ihp-sg13g2/$design/base
set logs $work/logs/ihp-sg13g2/$design/base

# Violations after detailed routing, from the router's report, checked against its log
set violations [regexp -all -line {^\s*violation type:} [read_text $reports/5_route_drc.rpt]]
set counts [regexp -all -inline -line {Number of violations = (\d+)\.} [read_text $logs/5_2_route.log]]
if {![llength $counts]} {
  fail "no violation count in $logs/5_2_route.log"
}
if {[lindex $counts end] != $violations} {
  fail "$reports/5_route_drc.rpt lists $violations violations, the router counted [lindex $counts end]"
}

# Slacks, one corner loaded at a time
if {[catch {exec make -s {*}$make_args print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} libraries]} {
  fail "the flow's library settings can't be read:\n$libraries"
}
foreach corner {slow fast} {
  if {![regexp -line "^[string toupper $corner]_LIB_FILES: (\\S+)\\s*$" $libraries -> library]} {
    fail "no single $corner library in the flow's settings:\n$libraries"
  }
  set env(CRABGAP_STA_LIBRARY) $library
  set env(CRABGAP_STA_RESULTS) $results
  if {[catch {exec openroad -no_init -exit -threads 1 $flow_dir/crabgap_seq.tcl >& $run/sta_$corner.log}]} {
    fail "openroad stopped at the $corner corner, see $run/sta_$corner.log:\n[read_text $run/sta_$corner.log]"
  }
  set log [read_text $run/sta_$corner.log]
  foreach name {setup hold derate} {
    if {![regexp -line "^corner_figure $name (\\S+)$" $log -> value] || ![string is double -strict $value]} {
      fail "no $name figure in $run/sta_$corner.log"
    }
    set figure($name,$corner) $value
  }
}

puts "violations = $violations"
puts [format "derate_pct = %.2f" [expr {min($figure(derate,slow), $figure(derate,fast))}]]
foreach corner {slow fast} {
  puts "setup_${corner}_ns = $figure(setup,$corner)"
  puts "hold_${corner}_ns = $figure(hold,$corner)"
}
puts stderr "$design flow: [expr {[clock seconds] - $started}] s in $run"
