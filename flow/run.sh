#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
# where the machine installs OpenROAD-flow-scripts when the environment does not say
flow_home=${FLOW_HOME:-/opt/orfs/flow}
# two threads, since CI runs the converter benches beside the flow
threads=2

# the flow writes its results, and some files of its own, beside where it is started
work=$out/work
rm -rf "$work"
mkdir -p "$work"
cd "$work"
start=$SECONDS
if ! make --file="$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=$threads finish > "$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log" >&2
    echo "run.sh: the flow failed, see $out/flow.log" >&2
    exit 1
fi
echo "flow wall time $((SECONDS - start)) s, log $out/flow.log" >&2

design=sky130hd/engine/base
python3 "$root/flow/figures.py" "$work/reports/$design" "$work/logs/$design" "$work/results/$design"
