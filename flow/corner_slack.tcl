# Worst setup and hold slack of the routed design at one corner
read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)
read_sdc $::env(CORNER_SDC)
read_spef $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]

set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay

# No path at all would leave the worst slack at infinity.
if { [llength [find_timing_paths -path_delay min_max]] == 0 } {
  error "no constrained path"
}

# An output that the SDC missed would not be timed at all.
foreach port [all_outputs] {
  if { [llength [find_timing_paths -to $port -path_delay max]] == 0 } {
    error "output [get_full_name $port] has no constrained path"
  }
}

set report [open $::env(SLACK_REPORT) w]
puts $report "corner $::env(CORNER_NAME)"
puts $report [format "setup_slack_ns %.4f" [worst_slack -max]]
puts $report [format "hold_slack_ns %.4f" [worst_slack -min]]
puts $report "end"
close $report
