#!/usr/bin/env bash
# Sequencer synthesis onto sky130_fd_sc_hd and OpenSTA power at 160 MHz
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
work=${WORK:-$root/build/logic/power}
mkdir -p "$work"

fail() { echo "error: $*" >&2; exit 1; }

# tools
for tool in yosys iverilog vvp; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
if command -v sta > /dev/null; then
  sta_cmd=(sta -no_splash -exit)
elif command -v openroad > /dev/null; then
  sta_cmd=(openroad -no_splash -exit)
else
  fail "neither sta nor openroad found"
fi

export LIBERTY=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
[[ -f "$LIBERTY" ]] || fail "no liberty at $LIBERTY"

# synthesis
export TMPDIR=/tmp
export RTL=$root/rtl/barley_sequencer.sv
export NETLIST=$work/barley_sequencer_gates.v
export STAT=$work/stat.txt
yosys -q -l "$work/yosys.log" -c "$here/synth.tcl" > /dev/null || fail "yosys failed, see $work/yosys.log"
cells=$(awk '$NF == "cells" { print $1; exit }' "$STAT")
[[ "$cells" =~ ^[0-9]+$ ]] || fail "no cell count in $STAT"

# The gate-level bench provides the activity, and it must score the same as
# the RTL bench or the netlist does not match the RTL.
rtl_result=$(WORK=$work "$root/tests/logic/run_bench.sh" 2> "$work/rtl_bench.err") \
  || fail "RTL bench did not run, see $work/rtl_bench.err"
export VCD=$work/barley_sequencer_gates.vcd
gate_result=$(WORK=$work NETLIST=$NETLIST VCD=$VCD "$root/tests/logic/run_bench.sh" 2> "$work/gate_bench.err") \
  || fail "gate-level bench did not run, see $work/gate_bench.err"
[[ "$rtl_result" == "$gate_result" ]] || fail "gate-level bench gives '$gate_result', RTL bench '$rtl_result'"
[[ -s "$VCD" ]] || fail "no VCD from the gate-level bench"

# power
export SCOPE=sequencer_tb/dut
export INSTANCES=$work/power_instances.txt
"${sta_cmd[@]}" "$here/power.tcl" > "$work/power.log" 2>&1 || fail "${sta_cmd[0]} failed, see $work/power.log"
grep -q '^unannotated *0$' "$work/power.log" || fail "VCD left pins unannotated, see $work/power.log"

# Watts to microwatts, per group
awk -v cells="$cells" '
  function uw(x) { return sprintf("%.1f", x * 1e6) }
  $1 == "Sequential"    { seq = $5 }
  $1 == "Combinational" { comb = $5 }
  $1 == "Clock"         { clock = $5 }
  $1 == "Total" && NF >= 5 { total = $5 }
  END {
    if (total == "") exit 1
    print "logic_power_uw = " uw(total)
    print "cells = " cells
    print "sequential_uw = " uw(seq)
    print "combinational_uw = " uw(comb)
    print "clock_uw = " uw(clock)
  }' "$work/power.log" || fail "no power report in $work/power.log"
