#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh : stock OpenROAD flow on the wake-up sequencer
# ------------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/flow/sequencer
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# Fresh work folder
rm -rf "$work"
mkdir -p "$work"

# The flow's output goes to a log, because a bench takes every printed
# "name = value" line for a figure.
status=0
make -C "$work" -f "$flow_home/Makefile" \
    FLOW_HOME="$flow_home" \
    WORK_HOME="$work" \
    DESIGN_CONFIG="$root/flow/sequencer/config.mk" \
    OPENROAD_EXE="$(command -v openroad)" \
    OPENSTA_EXE="$(command -v sta)" \
    YOSYS_EXE="$(command -v yosys)" \
    NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1 || status=$?

if [ "$status" -ne 0 ]; then
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow stopped with status $status, see $work/flow.log" >&2
    exit 1
fi
