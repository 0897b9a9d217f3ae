#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)

# a fresh run each time, on one thread
rm -rf "$out/orfs"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out/orfs" NUM_CORES=1 \
    finish > "$out/flow.log" 2>&1; then
    tail -n 40 "$out/flow.log" >&2
    echo "flow: the ORFS run failed, its log is $out/flow.log" >&2
    exit 1
fi

exec python3 "$root/flow/report.py" "$out/orfs"
