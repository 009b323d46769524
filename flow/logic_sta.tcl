# ----------------------------------------------------------------------------
# logic_sta.tcl  routed bias_control timing at one Liberty corner
# ----------------------------------------------------------------------------
set corner  $::env(LOGIC_STA_CORNER)
set liberty $::env(LOGIC_STA_LIBERTY)
set results $::env(LOGIC_STA_RESULTS)
set sdc     $::env(LOGIC_STA_SDC)
set report  $::env(LOGIC_STA_REPORT)

# Clear arcs
# The flags' clear reaches fast and ready, so those paths are timed too.
set sta_preset_clear_arcs_enabled 1

# Design and parasitics
read_liberty $liberty
read_db      $results/6_final.odb
read_sdc     $sdc
read_spef    $results/6_final.spef

if {abs([sta::unit_scale time] / 1e-9 - 1) > 1e-6} {
    error "the time unit of $liberty is not 1 ns"
}

set_propagated_clock [all_clocks]
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ============================================================================
# Constraint checks
# ============================================================================
foreach check {-no_clock -unconstrained_endpoints -loops -generated_clocks} {
    if {![check_setup -verbose $check]} {
        error "check_setup $check failed at the $corner corner"
    }
}

# Every timing loop must be cut by the SDC. A loop that the tool breaks on
# its own may have lost a clock arc instead of a flag's enable arc.
sta::redirect_string_begin
report_disabled_edges
set disabled [sta::redirect_string_end]
foreach line [split $disabled "\n"] {
    if {[string match "* loop*" $line] && ![string match "*constraint*" $line]} {
        error "timing loop not cut by the SDC: $line"
    }
}

# Recovery and removal of both flags' clear
set clears [get_pins -of_objects [all_registers] -filter "direction == input && name == RESET_B"]
if {[llength $clears] != 2} {
    error "expected 2 clear pins, found [llength $clears]"
}
foreach delay {max min} {
    set ends [find_timing_paths -path_delay $delay -to $clears -group_path_count 10]
    if {[llength $ends] != 2} {
        error "expected 2 $delay checks on the clears, found [llength $ends]"
    }
}

# ============================================================================
# Slack
# ============================================================================
set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
foreach slack [list $setup $hold] {
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "no constrained path at the $corner corner (slack $slack)"
    }
}

# Paths for the record
set log [open $report w]
puts $log "corner $corner, $liberty, derate late 1.05 early 0.95\n"
close $log
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} \
    -group_path_count 4 >> $report
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} \
    -group_path_count 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width \
    -violators >> $report
report_disabled_edges >> $report

puts "setup_slack_ns = [format %.4f $setup]"
puts "hold_slack_ns = [format %.4f $hold]"
