# worst slack at each corner, derated, on the extracted layout
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup_slack_ns %.4f hold_slack_ns %.4f" $corner \
    [sta::worst_slack -max -corner $corner] [sta::worst_slack -min -corner $corner]]
}
close $report

# every instance, tap and fill cells too, for flow/gate_spice.py
write_verilog $::env(RESULTS_DIR)/6_final_cells.v
