#!/bin/bash
# ==========================================================================
# flow/run.sh: the offset reader through the stock OpenROAD flow
# ==========================================================================
set -euo pipefail

# ---- folders: the flow writes only under $work, never into $FLOW_HOME ----
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs"
      SACCADE_ROOT="$root")
rm -rf "$work/orfs"
mkdir -p "$work/orfs"

# ---- stock flow, then each corner's worst paths ----
if ! "${orfs[@]}" finish >"$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log" >&2
    echo "flow: the stock flow failed ($work/flow.log)" >&2
    exit 1
fi
if ! "${orfs[@]}" run RUN_SCRIPT="$root/flow/corners.tcl" RUN_LOG_NAME_STEM=7_corners \
        >>"$work/flow.log" 2>&1; then
    tail -20 "$work/flow.log" >&2
    echo "flow: the corner report failed ($work/flow.log)" >&2
    exit 1
fi

# ---- figures ----
cd "$root"
python3 -m flow.report "$work/orfs"
