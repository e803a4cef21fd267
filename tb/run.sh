#!/usr/bin/env bash
# FERLA sequencer testbench run
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  work=$SIGNOFF_DIR
  mkdir -p "$work"
else
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi

# check the expected vectors are there before compiling
for file in frame.hex expose.hex; do
  if [[ ! -s "$root/tb/expected/$file" ]]; then
    echo "run.sh: tb/expected/$file is missing or empty" >&2
    exit 1
  fi
done

echo "run.sh: compiling into $work"
iverilog -g2012 -Wall -o "$work/ferla_seq_tb.vvp" "$root/rtl/ferla_seq.sv" "$root/tb/ferla_seq_tb.sv"

echo "run.sh: simulating"
vvp -n "$work/ferla_seq_tb.vvp" "+expected=$root/tb/expected" | tee "$work/ferla_seq_tb.log"

# A bench that stops before its figures has not run.
for figure in failures checks unknown_after_reset; do
  if ! grep -Eq "^$figure = [0-9]+$" "$work/ferla_seq_tb.log"; then
    echo "run.sh: the bench printed no $figure" >&2
    exit 1
  fi
done
