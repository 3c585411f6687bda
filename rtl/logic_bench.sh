#!/usr/bin/env bash
# Sequencer logic bench
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

# compile the RTL with its testbench
echo "logic: compiling in $work"
iverilog -g2012 -Wall -Wno-timescale -o "$work/burst_sequencer_tb.vvp" \
    "$root/rtl/burst_cells.sv" "$root/rtl/burst_sequencer.sv" "$root/rtl/burst_sequencer_tb.sv"

# run it
echo "logic: running"
vvp -n "$work/burst_sequencer_tb.vvp" | tee "$work/logic.log"

# fail unless the bench ran to its end and printed each figure once
for figure in failures unknown_outputs; do
    count=$(grep -cE "^$figure = [0-9]+$" "$work/logic.log" || true)
    if [ "$count" != 1 ]; then
        echo "logic: $figure printed $count times, expected once" >&2
        exit 1
    fi
done
grep -qE "^BENCH (PASS|FAIL)$" "$work/logic.log" || { echo "logic: the bench did not finish" >&2; exit 1; }
