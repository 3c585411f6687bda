#!/usr/bin/env bash
# Burst sequencer flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

: "${FLOW_HOME:=/opt/orfs/flow}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME ($FLOW_HOME) holds no OpenROAD-flow-scripts" >&2; exit 1; }
export FLOW_HOME
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
export TMPDIR=/tmp
export NUM_CORES=2

# Give the tools a home when none is set
if [ -z "${HOME:-}" ] || [ ! -d "$HOME" ] || [ ! -w "$HOME" ]; then
    export HOME=$(mktemp -d)
fi

# Work in signoff's run folder when it runs this bench, else under build/
work="${SIGNOFF_DIR:-$root/build}/flow"
design="$work/flow"
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
results="$design/results/sky130hd/burst_sequencer/base"
reports="$design/reports/sky130hd/burst_sequencer/base"
logs="$design/logs/sky130hd/burst_sequencer/base"

for tool in openroad yosys klayout python3; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$design"
start=$(date +%s)

# Run the stock flow from RTL to the routed and reported design
echo "flow: OpenROAD flow from RTL, log in $work/flow.log"
if ! make -C "$design" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" SEQUENCER_ROOT="$root" \
        WORK_HOME="$design" FLOW_HOME="$FLOW_HOME" NUM_CORES=2 \
        finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed" >&2
    exit 1
fi
echo "flow: flow done in $(( $(date +%s) - start )) s"

# Check the final netlist against the cells kept out
# The patterns are read back from the flow itself, so the check sees the platform's list too.
set -f
read -ra dont_use <<< "$(make -s -C "$design" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" SEQUENCER_ROOT="$root" WORK_HOME="$design" \
    print-DONT_USE_CELLS | sed -n 's/^DONT_USE_CELLS: //p')"
set +f
[ ${#dont_use[@]} -gt 0 ] || { echo "flow: no DONT_USE_CELLS read from the flow" >&2; exit 1; }
netlist="$results/6_final.v"
[ -s "$netlist" ] || { echo "flow: no final netlist $netlist" >&2; exit 1; }
masters=$(grep -o '^ *sky130_fd_sc_hd__[a-z0-9_]*' "$netlist" | tr -d ' ' | sort | uniq -c)
echo "$masters" > "$work/cells.txt"
bad=0
while read -r count cell; do
    for pattern in "${dont_use[@]}"; do
        if [[ $cell == $pattern ]]; then
            echo "flow: $count of $cell in the final netlist, kept out by $pattern" >&2
            bad=1
        fi
    done
done <<< "$masters"
[ $bad -eq 0 ] || exit 1
grep -q ' 5 sky130_fd_sc_hd__buf_4$' "$work/cells.txt" && grep -q ' 1 sky130_fd_sc_hd__dlclkp_1$' "$work/cells.txt" \
    || { echo "flow: the RTL's output buffers or clock gate did not reach the final netlist" >&2; exit 1; }
echo "flow: $(awk '{sum += $1} END {print sum}' "$work/cells.txt") cells, none of them kept out"

# Time each corner alone on the final layout
mkdir -p "$work/timing"
for corner in ss_n40C_1v28 ff_n40C_1v65 ff_100C_1v65; do
    echo "flow: timing at $corner"
    SEQUENCER_CORNER=$corner \
    SEQUENCER_LIBERTY="$liberty/sky130_fd_sc_hd__$corner.lib" \
    SEQUENCER_ODB="$results/6_final.odb" \
    SEQUENCER_SPEF="$results/6_final.spef" \
    SEQUENCER_SDC="$root/flow/constraint.sdc" \
    SEQUENCER_REPORTS="$work/timing" \
        openroad -exit -no_init -threads 2 "$root/flow/sta.tcl" > "$work/timing/sta_$corner.log" 2>&1 \
        || { tail -n 20 "$work/timing/sta_$corner.log" >&2; echo "flow: timing at $corner failed" >&2; exit 1; }

    # Refuse paths left untimed and slews off the Liberty tables
    for check in check_setup electrical; do
        report="$work/timing/${check}_$corner.rpt"
        [ -f "$report" ] || { echo "flow: no $report" >&2; exit 1; }
        if [ -s "$report" ]; then
            cat "$report" >&2
            echo "flow: $check at $corner is not clean" >&2
            exit 1
        fi
    done
done

echo "flow: done in $(( $(date +%s) - start )) s"

# Print the figures
python3 "$root/flow/report.py" \
    --setup "$work/timing/setup_ss_n40C_1v28.rpt" \
    --hold "$work/timing/hold_ff_n40C_1v65.rpt" \
    --hold "$work/timing/hold_ff_100C_1v65.rpt" \
    --route "$reports/5_route_drc.rpt" \
    --route-log "$logs/5_2_route.log"
