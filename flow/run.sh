#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    control logic through the stock sky130hd flow
# ------------------------------------------------------------------------------
set -euo pipefail

if [[ $# -ne 1 ]]; then
    echo "usage: flow/run.sh WORK_FOLDER" >&2
    exit 2
fi
here="$(cd "$(dirname "$0")" && pwd)"
mkdir -p "$1"
work="$(cd "$1" && pwd)"

for tool in openroad yosys make; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# OpenROAD shares the machine with the benches, so three threads.
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
    NUM_CORES=3 finish > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    echo "flow failed; see $work/flow.log" >&2
    exit 1
}
