#!/usr/bin/env bash
# Self-checking sequencer testbench under Icarus; NETLIST=file runs it on a gate-level netlist
set -euo pipefail

source "$(dirname "$0")/icarus.sh"

# design under test
if [[ -n "${NETLIST:-}" ]]; then
  cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
  sources=(-DFUNCTIONAL -DUNIT_DELAY= "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$NETLIST")
  name=sequencer_gates
else
  sources=("$root/rtl/barley_sequencer.sv")
  name=sequencer_tb
fi

plusargs=()
[[ -n "${VCD:-}" ]] && plusargs=(+vcd="$VCD")

iverilog -g2012 -o "$work/$name.vvp" "$here/sequencer_tb.sv" "${sources[@]}"
vvp -n "$work/$name.vvp" "${plusargs[@]}" > "$work/$name.log"

result=$(grep -E '^failures = [0-9]+$' "$work/$name.log") || {
  cat "$work/$name.log" >&2
  echo "error: no result from sequencer_tb" >&2
  exit 1
}
grep '^FAIL' "$work/$name.log" >&2 || true
echo "sequencer_${result}"
