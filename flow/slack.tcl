# Worst slack of the routed sequencer at one library corner
read_liberty $::env(SLACK_LIBERTY)
read_db $::env(SLACK_ODB)
read_sdc $::env(SLACK_SDC)
read_spef $::env(SLACK_SPEF)
set_propagated_clock [all_clocks]

# Fail where nothing is timed, which shows as an infinite slack
foreach {check side} {setup max hold min} {
  set slack [sta::worst_slack -$side]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    puts stderr "no $check check is timed"
    exit 1
  }
  puts [format "%s %.4f" $check $slack]
}
