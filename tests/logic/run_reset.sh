#!/usr/bin/env bash
# Reset test of the sequencer under Icarus
set -euo pipefail

source "$(dirname "$0")/icarus.sh"

iverilog -g2012 -o "$work/reset_test.vvp" "$here/reset_test.sv" "$root/rtl/barley_sequencer.sv"
vvp -n "$work/reset_test.vvp" > "$work/reset_test.log"

# A run that never reached the summary must not pass as zero.
result=$(grep -E '^reset_unknown_outputs = [0-9]+$' "$work/reset_test.log") || {
  cat "$work/reset_test.log" >&2
  echo "error: no result from reset_test" >&2
  exit 1
}
grep '^unknown after' "$work/reset_test.log" >&2 || true
echo "$result"
