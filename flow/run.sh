#!/usr/bin/env bash
# OpenROAD flow of the FERLA sequencer on ihp-sg13g2
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME must point to OpenROAD-flow-scripts}"

# Use two cores at most, to leave room for simulations
cores=$(nproc)
(( cores > 2 )) && cores=2

# Yosys's abc hangs under a long TMPDIR. A calling make's variables must not reach the flow.
export TMPDIR=/tmp
unset MAKEFLAGS MFLAGS MAKELEVEL

platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/ferla_seq/base
reports=$work/reports/ihp-sg13g2/ferla_seq/base
logs=$work/logs/ihp-sg13g2/ferla_seq/base

# Start from a clean run folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
cd "$work"

# Run the stock flow step by step
start=$SECONDS
for step in synth floorplan place cts route finish; do
  echo "flow: $step ($((SECONDS - start)) s)"
  if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      NUM_CORES="$cores" "$step" > "$work/$step.log" 2>&1; then
    tail -n 40 "$work/$step.log" >&2
    echo "flow: $step failed, see $work/$step.log" >&2
    exit 1
  fi
done
echo "flow: done in $((SECONDS - start)) s on $cores cores"

# Check that the derate reached the final constraints
for side in early late; do
  grep -q "^set_timing_derate -$side" "$results/6_final.sdc" \
    || { echo "flow: 6_final.sdc has no $side derate" >&2; exit 1; }
done

# Time each corner alone on the final layout and its extracted parasitics
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "flow: timing at $corner"
  SLACK_LIBERTY=$liberty SLACK_ODB=$results/6_final.odb SLACK_SDC=$results/6_final.sdc \
    SLACK_SPEF=$results/6_final.spef \
    openroad -exit -no_init -no_splash "$root/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1 \
    || { tail -n 20 "$work/slack_$corner.log" >&2; echo "flow: timing at $corner failed" >&2; exit 1; }
done

# Show the block's size
sed -n '/^Cell type report/,/^  Total/p' "$logs/6_report.log"
grep '^Design area' "$logs/6_report.log"

python3 "$root/flow/figures.py" --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
  --slow "$work/slack_slow.log" --fast "$work/slack_fast.log"
