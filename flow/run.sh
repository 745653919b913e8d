#!/usr/bin/env bash
# pll_ctrl through the stock flow, from a clean work folder (the first argument, else build/flow)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow folder}"
: "${PDK_ROOT:?PDK_ROOT must hold sky130A}"

rm -rf "$work"
mkdir -p "$work"

# The flow's own lvs target fails as installed, so we stop at finish.
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" WORK_HOME="$work" NUM_CORES=2 \
  finish
