#!/usr/bin/env bash
# Place and route of the wake-up sequencer with the stock ORFS flow
set -euo pipefail

root=$(pwd)
out=${SIGNOFF_DIR:-build/seq_flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
work=$out/orfs

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Run-time copy of the design files
design=$work/design
rm -rf "$work"
mkdir -p "$design"
cp flow/seq/config.mk flow/seq/constraint.sdc flow/seq/keep_cells.tcl flow/seq/corner_slack.tcl "$design"/

# Flow
# Two threads at most, because the machine is shared.
start=$SECONDS
if ! SEQ_ROOT=$root make -C "$FLOW_HOME" \
        DESIGN_CONFIG="$design/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES=2 \
        finish >"$out/flow.log" 2>&1; then
    echo "seq_flow: the ORFS flow failed, see $out/flow.log" >&2
    tail -n 20 "$out/flow.log" >&2
    exit 1
fi
echo "seq_flow: flow took $((SECONDS - start)) s" >&2

# Figures
python3 scripts/seq_flow_report.py "$work" vco_seq
