#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the SKY130 kit}"

root=$(pwd)
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"

# the flow's own output holds lines of the form name = number, so it goes to a log
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" BODIX_ROOT="$root" \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

python3 flow/flow_figures.py "$work"
