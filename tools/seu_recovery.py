#!/usr/bin/env python3
"""Upsets and recovery time of the seu bench's struck cells.

For each case (columns CASE_a, CASE_b, CASE_c, CASE_d), each node's rail is the one it holds just
before the strike, and it must lie within 10% of that rail there. A case is upset when any node
ends the run on the other side of half supply. Its recovery time runs from the strike to the
last moment any of its four nodes was outside 10% of its rail; a node still outside at the end
of the run gives the whole window, so an upset case can never report a recovery within limit.
Prints upsets (cases) and recovery_ns (worst case).
"""

import argparse
import os
import sys

from waves import WaveError, read_waves, value_at

NODES = "abcd"
BAND = 0.10


class SeuError(Exception):
    pass


def case_names(columns):
    cases = sorted({name.rsplit("_", 1)[0] for name in columns
                    if "_" in name and name.rsplit("_", 1)[1] in NODES})
    for case in cases:
        missing = [node for node in NODES if f"{case}_{node}" not in columns]
        if missing:
            raise SeuError(f"case {case} has no column for node {', '.join(missing)}")
    if not cases:
        raise SeuError("no struck cell in the waves")
    return cases


def judge(columns, strike_s, vdd):
    """Per case: (upset, recovery in seconds)."""
    times = columns["time"]
    if strike_s <= times[0] or strike_s >= times[-1]:
        raise SeuError("the strike lies outside the simulated time")
    before = strike_s - min(10e-12, (strike_s - times[0]) / 2)
    results = {}
    for case in case_names(columns):
        upset = False
        last_out = strike_s
        for node in NODES:
            name = f"{case}_{node}"
            start = value_at(columns, name, before)
            rail = vdd if start > vdd / 2 else 0.0
            if abs(start - rail) > BAND * vdd:
                raise SeuError(f"{name} is at {start:.3f} V before the strike, not at a rail")
            values = columns[name]
            if (values[-1] > vdd / 2) != (rail > 0):
                upset = True
            for time, value in zip(times, values):
                if time >= strike_s and abs(value - rail) > BAND * vdd:
                    last_out = max(last_out, time)
        results[case] = (upset, last_out - strike_s)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--waves", help="wrdata file with vdd and CASE_a .. CASE_d columns "
                        "(default: $SIGNOFF_DIR/seu.txt)")
    parser.add_argument("--strike-ns", type=float, required=True, help="start of the strikes")
    args = parser.parse_args(argv)
    try:
        waves = args.waves or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "seu.txt")
        columns = read_waves(waves, required=("vdd",))
        vdd = columns["vdd"][0]
        results = judge(columns, args.strike_ns * 1e-9, vdd)
    except (OSError, WaveError, SeuError) as error:
        print(f"seu_recovery: {error}", file=sys.stderr)
        return 1
    for case, (upset, recovery) in results.items():
        print(f"{case}: {'upset' if upset else 'held'}, recovery {recovery * 1e9:.3f} ns")
    print(f"upsets = {sum(upset for upset, _ in results.values())}")
    print(f"recovery_ns = {max(recovery for _, recovery in results.values()) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
