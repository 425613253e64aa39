# lecto_selftest: the worst setup and hold slack at each of the flow's corners, on the final layout.
# ORFS sources this as POST_FINAL_REPORT_TCL, in the final report's session: the routed design, its
# extracted parasitics (6_final.spef) and propagated clocks are loaded, and the flow's own metrics
# give only the worst of both corners. It writes REPORTS_DIR/6_corner_slack.rpt, one line a corner:
#   corner NAME setup_slack_ns S hold_slack_ns H setup_violations N hold_violations M
# and the same figures as metrics (finish__timing__setup__ws__corner:NAME ...).
set rpt [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set out [open $rpt w]
foreach corner $::env(CORNERS) {
  set setup [worst_slack -corner $corner -max]
  set hold [worst_slack -corner $corner -min]
  set n_setup 0
  set n_hold 0
  foreach path [find_timing_paths -corner $corner -path_delay max -group_path_count 10000 \
                  -slack_max 0.0] {
    incr n_setup
  }
  foreach path [find_timing_paths -corner $corner -path_delay min -group_path_count 10000 \
                  -slack_max 0.0] {
    incr n_hold
  }
  puts $out [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f setup_violations %d hold_violations %d" \
               $corner $setup $hold $n_setup $n_hold]
  utl::metric_float "timing__setup__ws__corner:$corner" $setup
  utl::metric_float "timing__hold__ws__corner:$corner" $hold
}
close $out
puts "corner_slack.tcl: wrote $rpt"
