#!/usr/bin/env bash
# Stock ORFS flow of the hit encoder on sky130hd, into build/flow
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/flow
flow=${FLOW_HOME:?FLOW_HOME is not set}
mkdir -p "$work"

# abc hangs with a long TMPDIR or a dumb terminal
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
[ "$TERM" = dumb ] && export TERM=xterm

# a fresh run every time, so no stage is taken from an older RTL or SDC
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# The flow's LVS fails as installed, so we stop at finish.
/usr/bin/time -f "%U %S" -o "$work/cpu.txt" \
    make -C "$flow" DESIGN_CONFIG="$root/flow/encoder/config.mk" ENCODER_ROOT="$root" \
        WORK_HOME="$work" FLOW_VARIANT=base finish > "$work/flow.log" 2>&1 \
    || { tail -n 40 "$work/flow.log"; echo "error: the encoder flow failed, see $work/flow.log" >&2; exit 1; }

awk '{ printf "encoder flow: %.0f s of CPU\n", $1 + $2 }' "$work/cpu.txt"
