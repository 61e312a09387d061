# flow/sta.tcl: times the routed ilcm_ctrl at ONE corner (an openroad session each; flow/run.sh
# runs it for slow, then fast) and appends that corner's section to the report.
#
# Environment (set by flow/run.sh):
#   ILCM_CORNER   slow | fast (the section's name)
#   ILCM_LIBS     that corner's Liberty files (the flow's SLOW_LIB_FILES or FAST_LIB_FILES)
#   ILCM_RESULTS  the flow's results folder (6_final.odb, 6_final.spef)
#   ILCM_SDC      the SDC the flow read (flow/ilcm_ctrl.sdc)
#   ILCM_REPORT   the report file to append to
#
# The corner's section, `key = value` lines between "[corner NAME]" and "end corner NAME":
# time_unit_s (the user time unit, from the Liberty), derate_early / derate_late (as applied here),
# the clock periods as loaded (in user units), the worst setup and hold slack and their end points,
# the total negative slack of each, the two slacks with no derate, and the count of unconstrained
# end points.

foreach var {ILCM_CORNER ILCM_LIBS ILCM_RESULTS ILCM_SDC ILCM_REPORT} {
  if { ![info exists ::env($var)] || $::env($var) == "" } {
    puts "sta.tcl: $var is not set"
    exit 1
  }
}
set corner $::env(ILCM_CORNER)
set results $::env(ILCM_RESULTS)

# The OCV derate the slacks are read with (the SDC sets the same; these are applied after it).
set derate_early 0.95
set derate_late 1.05

# ---- one corner's Liberty, the routed database, the constraints, the extracted parasitics
foreach lib $::env(ILCM_LIBS) {
  read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $::env(ILCM_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early $derate_early
set_timing_derate -late $derate_late
read_spef $results/6_final.spef

# Recovery and removal (the reset's release) count with setup and hold.
set ::sta_recovery_removal_checks_enabled 1

# ---- the figures (OpenSTA's internal times are in seconds; printed in the user unit)
set unit [sta::unit_scale time]
proc in_unit { t } {
  global unit
  return [format "%.3f" [expr {$t / $unit}]]
}

proc worst_path { min_max } {
  set ends [find_timing_paths -path_delay $min_max -group_path_count 1 -sort_by_slack]
  if { [llength $ends] == 0 } {
    return [list "" "" ""]
  }
  set pe [lindex $ends 0]
  return [list [$pe slack] [get_full_name [$pe pin]] [get_full_name [[$pe path] pin]]]
}

# The same two slacks with no derate (a check that the derate acts: benches/flow.py requires each
# derated slack below its underated one), then the derate again for every figure below.
unset_timing_derate
set setup_underated [sta::worst_slack_cmd max]
set hold_underated [sta::worst_slack_cmd min]
set_timing_derate -early $derate_early
set_timing_derate -late $derate_late

set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
set setup_tns [sta::total_negative_slack_cmd max]
set hold_tns [sta::total_negative_slack_cmd min]
set setup_end [lindex [worst_path max] 1]
set hold_end [lindex [worst_path min] 1]

# End points that no clock or exception reaches (0 expected: every register and port is timed).
set unconstrained 0
sta::with_output_to_variable setup_text {
  check_setup -verbose -unconstrained_endpoints
}
foreach line [split $setup_text "\n"] {
  if { [regexp {There (?:are|is) ([0-9]+) unconstrained endpoint} $line -> n] } {
    set unconstrained $n
  }
}

# ---- the log: the paths behind the figures
puts "==== corner $corner"
puts $setup_text
report_worst_slack -max
report_worst_slack -min
report_checks -path_delay max -format full_clock_expanded -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2
report_checks -path_delay max -from [get_clocks div8] -to [get_clocks clk_ref] -digits 2
report_checks -path_delay min -group_path_count 5 -format end -digits 2
report_checks -path_delay max -group_path_count 5 -format end -digits 2

# ---- the section
set f [open $::env(ILCM_REPORT) a]
puts $f "\[corner $corner\]"
puts $f "liberty = [join [lmap l $::env(ILCM_LIBS) {file tail $l}] { }]"
puts $f "time_unit_s = $unit"
puts $f "derate_early = $derate_early"
puts $f "derate_late = $derate_late"
foreach clk {clk_ref div8} {
  set c [get_clocks $clk]
  if { $c == "" } {
    puts "sta.tcl: no clock $clk"
    exit 1
  }
  puts $f "period_$clk = [in_unit [$c period]]"
}
puts $f "setup_slack = [in_unit $setup]"
puts $f "setup_tns = [in_unit $setup_tns]"
puts $f "setup_endpoint = $setup_end"
puts $f "hold_slack = [in_unit $hold]"
puts $f "hold_tns = [in_unit $hold_tns]"
puts $f "hold_endpoint = $hold_end"
puts $f "setup_slack_underated = [in_unit $setup_underated]"
puts $f "hold_slack_underated = [in_unit $hold_underated]"
puts $f "unconstrained_endpoints = $unconstrained"
puts $f "end corner $corner"
close $f
puts "sta.tcl: corner $corner written to $::env(ILCM_REPORT)"
