#!/usr/bin/env python3
"""Search delay of the macro from the search bench's waveforms: key pin edge to the last move of
the encoder's register inputs, plus the register setup found by the setup sweep.

For each lookup of the expected file, the key edge is the last crossing of half supply by any key
pin in the clock cycle before the capture edge, and the settle time is the last crossing by any
register input (hit_next, index_next3..0, multi_next) between that edge and the capture edge. The
register inputs must hold the expected result at the capture edge. The setup is the smallest D
lead at which every copy of the flip-flop with that lead or more takes the new value with a
clock-to-Q delay at most 10% above that of the copy with the longest lead, worst of D rising and
D falling.
"""

import argparse
import os
import pathlib
import sys

from expected import ExpectedError, read_expected
from stimulus import SAMPLE_AFTER_EDGE_NS
from waves import WaveError, crossings, read_waves, value_at

CLOCK_NS = 20.0
KEYS = tuple(f"key{bit}" for bit in range(16))
REGISTER_INPUTS = ("hit_next", "index_next3", "index_next2", "index_next1", "index_next0", "multi_next")
CLOCK_TO_Q_MARGIN = 1.10


class DelayError(Exception):
    pass


def read_sweep(path):
    flops = []
    for line_number, raw in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 4 or words[1] not in ("rise", "fall"):
            raise DelayError(f"{path}:{line_number}: unreadable line '{raw}'")
        try:
            flops.append({"name": words[0], "direction": words[1], "clock": words[2],
                          "edge_ns": float(words[3])})
        except ValueError:
            raise DelayError(f"{path}:{line_number}: unreadable line '{raw}'") from None
    if not flops:
        raise DelayError(f"{path}: no flip-flops")
    return flops


def expected_inputs(lookup):
    index = lookup["index"]
    return {"hit_next": lookup["hit"], "multi_next": lookup["multi"],
            **{f"index_next{bit}": index >> bit & 1 for bit in range(4)}}


def lookup_delays(lookups, columns, vdd):
    """Key edge to settle for every lookup whose key moved and whose register inputs moved."""
    half = vdd / 2
    delays = []
    for number, lookup in enumerate(lookups, 1):
        edge = (lookup["sample_ns"] - SAMPLE_AFTER_EDGE_NS) * 1e-9
        for name, level in expected_inputs(lookup).items():
            value = value_at(columns, name, edge)
            if (value > half) != bool(level):
                raise DelayError(f"lookup {number} (key {lookup['key']}): {name} is "
                                 f"{value:.3f} V at the capture edge, expected {level}")
        key_moves = [time for name in KEYS
                     for time, _ in crossings(columns, name, half, edge - CLOCK_NS * 1e-9, edge)]
        if not key_moves:
            delays.append((number, lookup, None))
            continue
        key_edge = max(key_moves)
        settles = [time for name in REGISTER_INPUTS
                   for time, _ in crossings(columns, name, half, key_edge, edge)]
        delays.append((number, lookup, (max(settles) - key_edge) if settles else None))
    return delays


def setup_time(flops, columns, vdd, direction):
    half = vdd / 2
    copies = []
    for flop in flops:
        if flop["direction"] != direction:
            continue
        edge = flop["edge_ns"] * 1e-9
        clocks = crossings(columns, flop["clock"], half, edge - 1e-9, edge + 1e-9)
        clocks = [time for time, sense in clocks if sense > 0]
        if len(clocks) != 1:
            raise DelayError(f"{flop['name']}: found {len(clocks)} rising clock edges near {flop['edge_ns']} ns")
        clock = clocks[0]
        data = crossings(columns, f"setup_d_{flop['name']}", half, edge - 2e-9, edge + 1e-9)
        if len(data) != 1:
            raise DelayError(f"{flop['name']}: D crosses half supply {len(data)} times near the edge")
        lead = clock - data[0][0]
        outputs = crossings(columns, f"setup_q_{flop['name']}", half, clock, clock + 3e-9)
        wanted = 1 if direction == "rise" else -1
        clock_to_q = outputs[-1][0] - clock if outputs and outputs[-1][1] == wanted else None
        copies.append((lead, clock_to_q))
    if not copies:
        raise DelayError(f"no flip-flops with D {direction}")
    copies.sort(reverse=True)
    longest_lead, reference = copies[0]
    if reference is None:
        raise DelayError(f"D {direction}: even a lead of {longest_lead * 1e9:.3f} ns is not captured")
    setup = longest_lead
    for lead, clock_to_q in copies:
        if clock_to_q is None or clock_to_q > CLOCK_TO_Q_MARGIN * reference:
            break
        setup = lead
    return setup


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("expected", help="NAME.expect from tools/stimulus.py")
    parser.add_argument("sweep", help="setup_sweep.txt from tools/setup_sweep.py")
    parser.add_argument("--waves", help="wrdata file (default: $SIGNOFF_DIR/search.txt)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    waves = pathlib.Path(args.waves or os.path.join(folder, "search.txt"))
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        lookups = read_expected(args.expected)
        flops = read_sweep(args.sweep)
        required = ("time",) + KEYS + REGISTER_INPUTS + tuple(
            f"setup_{kind}_{flop['name']}" for flop in flops for kind in ("d", "q"))
        columns = read_waves(waves, required + tuple({flop["clock"] for flop in flops}))
        delays = lookup_delays(lookups, columns, vdd)
        setup = max(setup_time(flops, columns, vdd, "rise"), setup_time(flops, columns, vdd, "fall"))
    except KeyError:
        sys.exit("search_delay: no supply given (--vdd or SIGNOFF_VDD)")
    except (OSError, ValueError, DelayError, ExpectedError, WaveError) as error:
        sys.exit(f"search_delay: {error}")
    timed = [(number, lookup, delay) for number, lookup, delay in delays if delay is not None]
    if not timed:
        sys.exit("search_delay: no lookup moved the register inputs")
    report = [f"setup {setup * 1e9:.3f} ns"]
    for number, lookup, delay in delays:
        figure = "register inputs did not move" if delay is None else f"{delay * 1e9:.3f} ns"
        report.append(f"{number:2d} key {lookup['key']} scenario line {lookup['line']}: {figure}")
    (waves.parent / "search_cases.txt").write_text("\n".join(report) + "\n")
    worst = max(delay for _, _, delay in timed)
    print(f"settle_ns = {worst * 1e9:.3f}")
    print(f"setup_ns = {setup * 1e9:.3f}")
    print(f"delay_ns = {(worst + setup) * 1e9:.3f}")


if __name__ == "__main__":
    main()
