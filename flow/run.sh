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

# A thread for each core: in CI the flow is the last bench to end, and its routing runs
# while most cores are free. signoff sets OMP_NUM_THREADS=1, which nproc would follow.
cores="$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)"
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" finish > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    echo "flow failed; see $work/flow.log" >&2
    exit 1
}
