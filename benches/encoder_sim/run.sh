#!/usr/bin/env bash
# encoder_sim bench: the encoder's self-checking bench and its reset test in Icarus, each on the
# SystemVerilog source and on the flow's final netlist of kit cells (build/encoder/sigtag_encoder.v,
# from `make encoder`), with the kit's functional cell models and unit delays.
# Prints checks, failures, reset_checks and reset_unknowns summed over both netlists; exits
# non-zero where a compile or a run fails or a figure is missing.
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/encoder_sim}
mkdir -p "$work"
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
gates=$root/build/encoder/sigtag_encoder.v
[ -s "$gates" ] || { echo "error: $gates is missing; run make encoder" >&2; exit 1; }

declare -A total=([checks]=0 [failures]=0 [reset_checks]=0 [reset_unknowns]=0)
for netlist in rtl gates; do
    if [ "$netlist" = rtl ]; then design=$root/rtl/sigtag_encoder.sv; else design=$gates; fi
    for bench in sigtag_encoder_tb sigtag_encoder_reset_tb; do
        log=$work/$netlist.$bench.log
        iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s "$bench" -o "$work/$netlist.$bench.vvp" \
            "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$root/rtl/sigtag_model_pkg.sv" \
            "$design" "$root/benches/encoder_sim/$bench.sv" > "$log" 2>&1 \
            || { cat "$log"; echo "error: iverilog failed on $netlist $bench" >&2; exit 1; }
        vvp -n "$work/$netlist.$bench.vvp" >> "$log" 2>&1 \
            || { cat "$log"; echo "error: vvp failed on $netlist $bench" >&2; exit 1; }
        grep -E '^FAIL' "$log" | head -20 | sed "s/^/$netlist: /" || true
        if [ "$bench" = sigtag_encoder_tb ]; then names="checks failures"; else names="reset_checks reset_unknowns"; fi
        for name in $names; do
            value=$(sed -n "s/^$name = \([0-9][0-9]*\)$/\1/p" "$log")
            [ -n "$value" ] || { cat "$log"; echo "error: $netlist $bench printed no $name" >&2; exit 1; }
            echo "$netlist $bench: $name $value"
            total[$name]=$(( total[$name] + value ))
        done
    done
done
[ "${total[checks]}" -gt 0 ] && [ "${total[reset_checks]}" -gt 0 ] \
    || { echo "error: no checks ran" >&2; exit 1; }
for name in checks failures reset_checks reset_unknowns; do
    echo "$name = ${total[$name]}"
done

# run time, in the form the decks' rusage records take
echo "Total elapsed time (seconds) = $SECONDS" > "$work/rusage.txt"
