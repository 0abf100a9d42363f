#!/usr/bin/env bash
# Place and route harvest_ctrl with the stock OpenROAD flow, then print its figures.
set -euo pipefail

root=$(pwd)
work=$root/build/flow
mkdir -p "$work"

export TMPDIR=/tmp
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    PROJECT_ROOT="$root" WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-$(nproc)}" \
    > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; exit 1; }

python3 "$root/scripts/flow_figures.py" "$work"
