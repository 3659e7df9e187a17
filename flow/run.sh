#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_DIR" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "$1")

# The flow writes logs, objects, reports and results under its work folder, so it must stay
# out of the sources. Only build/ inside the project is allowed.
case "$work/" in
    "$root/build/"?*) ;;
    "$root/"*)
        echo "flow/run.sh: $work is inside the source tree" >&2
        exit 2
        ;;
esac

: "${FLOW_HOME:?FLOW_HOME must point to OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must point to the folder that holds sky130A}"

# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}

mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    finish
