#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=$root/build/flow
[ -f "$root/flow/config.mk" ] || { echo "flow/run.sh: run it from the project's root"; exit 2; }
[ -n "${FLOW_HOME:-}" ] || { echo "flow/run.sh: FLOW_HOME is not set"; exit 2; }

# TARGET is the flow's make target (finish by default); --keep goes on from the stages already in build/flow
target=${1:-finish}
if [ "${2:-}" != "--keep" ]; then
    rm -rf "$work"
fi
mkdir -p "$work"

start=$(date +%s)
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    PHORVEL_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-4}" \
    "$target" >>"$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow/run.sh: the flow failed, see $work/flow.log"; exit 1; }
echo "flow wall time to $target $(( $(date +%s) - start )) s"
