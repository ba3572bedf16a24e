read_liberty $::env(SAR_LIB)
read_db $::env(SAR_ODB)
read_sdc $::env(SAR_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SAR_SPEF)

# A design with no timed path would report an infinite slack.
foreach {figure min_max} {setup_slack_ns max hold_slack_ns min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $min_max]]
  if {abs($slack) > 1e6} {
    puts stderr "no $min_max path timed"
    exit 1
  }
  puts [format "%s = %.4f" $figure $slack]
}
