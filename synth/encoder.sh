#!/usr/bin/env bash
# Synthesise the hit encoder onto sky130_fd_sc_hd and write it as kit-cell SPICE.
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 OUTDIR" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
outdir=$1
pdk=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd
python=${PYTHON:-python3}

mkdir -p "$outdir"
outdir=$(cd "$outdir" && pwd)

# Everything goes to a scratch folder first, so a failure never leaves a half-written netlist.
work=$(mktemp -d "$outdir/.work.XXXXXX")
trap 'rm -rf "$work"' EXIT

# abc hangs with a long TMPDIR or a dumb terminal
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
[ "$TERM" = dumb ] && export TERM=xterm

export LIB=$pdk/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
export RTL=$root/rtl/sigtag_encoder.sv
export OUTDIR=$work
export TARGET_PS=${TARGET_PS:-300}

yosys -q -l "$work/yosys.log" -c "$root/synth/sigtag_encoder.tcl" >/dev/null

"$python" "$root/synth/json_to_spice.py" \
    --ports "ematch valid clk search rst_n hit hit_index multi_hit" \
    "$work/sigtag_encoder.json" "$pdk/spice/sky130_fd_sc_hd.spice" sigtag_encoder \
    "$work/sigtag_encoder.spice" "$work/cells.txt"

# the nets that the search bench probes
for name in hit_next index_next3 index_next2 index_next1 index_next0 multi_next; do
    grep -Eq "^x\S* .*\b$name\b.* sky130_fd_sc_hd__dfrtp_" "$work/sigtag_encoder.spice" \
        || { echo "register input $name is missing from the netlist" >&2; exit 1; }
done
[ "$(grep -c ' sky130_fd_sc_hd__dfrtp_' "$work/sigtag_encoder.spice")" -eq 6 ] \
    || { echo "expected six dfrtp registers" >&2; exit 1; }
grep -q ' sky130_fd_sc_hd__dlclkp_1$' "$work/sigtag_encoder.spice" \
    || { echo "clock gate is missing" >&2; exit 1; }

for file in sigtag_encoder.v stat.txt yosys.log cells.txt sigtag_encoder.spice; do
    mv -f "$work/$file" "$outdir/$file"
done
echo "wrote $outdir/sigtag_encoder.spice ($(grep -c '^x' "$outdir/sigtag_encoder.spice") cells)"
