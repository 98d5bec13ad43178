#!/usr/bin/env python3
"""Upsets and recovery time of the struck cells of the seu and tile_seu benches.

For each case (columns CASE_a, CASE_b, CASE_c, CASE_d), each node's rail is the one it holds just
before the strike, and it must lie within 10% of that rail there. A case is judged from its strike
to the end of its window (the end of the run, or the case's own window where cells are struck one
after another). It is upset when any node ends the window on the other side of half supply. Its
recovery time runs from the strike to the last moment in the window that any of its four nodes was
outside 10% of its rail; a node still outside at the end gives the whole window, so an upset case
can never report a recovery within limit. Prints upsets (cases) and recovery_ns (worst case).
"""

import argparse
import bisect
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


def judge(columns, strike_s, vdd, windows=None):
    """Per case: (upset, recovery in seconds). windows maps a case to its (strike, end) in
    seconds; without it every case is struck at strike_s and judged to the end of the run."""
    times = columns["time"]
    cases = case_names(columns)
    if windows is None:
        windows = {case: (strike_s, times[-1]) for case in cases}
    unknown = sorted(set(cases) ^ set(windows))
    if unknown:
        raise SeuError(f"cases without both waves and a window: {', '.join(unknown)}")
    results = {}
    for case in cases:
        start, end = windows[case]
        # a window may end on the last time point, within rounding
        if start <= times[0] or end > times[-1] + 1e-12 or end <= start:
            raise SeuError(f"the window of {case} lies outside the simulated time")
        end = min(end, times[-1])
        # the last time point at or before the strike, since the step can be coarse there
        before = times[bisect.bisect_right(times, start) - 1]
        upset = False
        last_out = start
        for node in NODES:
            name = f"{case}_{node}"
            first = value_at(columns, name, before)
            rail = vdd if first > vdd / 2 else 0.0
            if abs(first - rail) > BAND * vdd:
                raise SeuError(f"{name} is at {first:.3f} V before the strike, not at a rail")
            if (value_at(columns, name, end) > vdd / 2) != (rail > 0):
                upset = True
            last_out = max(last_out, back_in_band(times, columns[name], rail, vdd, start, end))
        results[case] = (upset, last_out - start)
    return results


def back_in_band(times, values, rail, vdd, start, end):
    """Time at which a node last came back within the band of its rail in [start, end], found
    between time points; the end itself when it is still outside there."""
    last = None
    for place, (time, value) in enumerate(zip(times, values)):
        if start <= time <= end and abs(value - rail) > BAND * vdd:
            last = place
    if last is None:
        return start
    if last + 1 >= len(times) or times[last + 1] > end:
        return end
    time, value = times[last], values[last]
    next_time, next_value = times[last + 1], values[last + 1]
    # the node may come back from either side of its rail (a struck node overshoots it)
    edge = rail + BAND * vdd if value > rail else rail - BAND * vdd
    share = min(1.0, max(0.0, (value - edge) / (value - next_value)))
    return time + (next_time - time) * share


def read_windows(path):
    windows = {}
    for line_number, raw in enumerate(open(path).read().splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        try:
            case, start, end = words[0], float(words[1]) * 1e-9, float(words[2]) * 1e-9
        except (IndexError, ValueError):
            raise SeuError(f"{path}:{line_number}: expected 'case strike_ns end_ns'") from None
        if len(words) != 3 or case in windows:
            raise SeuError(f"{path}:{line_number}: unreadable or repeated case")
        windows[case] = (start, end)
    if not windows:
        raise SeuError(f"{path}: no case")
    return windows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--waves", help="wrdata file with vdd and CASE_a .. CASE_d columns "
                        "(default: $SIGNOFF_DIR/seu.txt)")
    timing = parser.add_mutually_exclusive_group(required=True)
    timing.add_argument("--strike-ns", type=float, help="start of the strikes, one for all cases")
    timing.add_argument("--cases", help="file of 'case strike_ns end_ns', one window a case")
    args = parser.parse_args(argv)
    try:
        waves = args.waves or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "seu.txt")
        columns = read_waves(waves, required=("vdd",))
        vdd = columns["vdd"][0]
        if args.cases:
            results = judge(columns, None, vdd, read_windows(args.cases))
        else:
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
