#!/usr/bin/env python3
"""Write time of the write bench's cells.

Case w1 is written from 0 to 1 (new rails a = c = vdd, b = d = 0) and w0 from 1 to 0. The time
runs from the first rise of the case's word line (CASE_wl) through half supply to the last moment
any of its four nodes was outside 10% of its new rail, interpolated between samples. A node still
outside at the end of the run gives the whole window from the word-line rise. Prints each case and
time_ns (worst case).
"""

import argparse
import os
import sys

from waves import WaveError, crossings, read_waves

NEW_HIGH = {"w1": "ac", "w0": "bd"}
BAND = 0.10


class WriteError(Exception):
    pass


def write_times(columns, vdd):
    times = columns["time"]
    results = {}
    for case, high_nodes in NEW_HIGH.items():
        names = [f"{case}_wl"] + [f"{case}_{node}" for node in "abcd"]
        missing = [name for name in names if name not in columns]
        if missing:
            raise WriteError(f"no column for {', '.join(missing)}")
        rises = [time for time, direction in crossings(columns, f"{case}_wl", vdd / 2,
                                                       times[0], times[-1]) if direction > 0]
        if not rises:
            raise WriteError(f"the word line of {case} never rises")
        start = rises[0]
        last_out = start
        for node in "abcd":
            rail = vdd if node in high_nodes else 0.0
            excess = [abs(value - rail) - BAND * vdd for value in columns[f"{case}_{node}"]]
            for index in range(1, len(times)):
                if times[index] < start:
                    continue
                if excess[index] > 0:
                    last_out = max(last_out, times[index])
                elif excess[index - 1] > 0:
                    # entered the band between two samples, so interpolate: the time step grows
                    # to tens of ps as the nodes settle
                    share = excess[index - 1] / (excess[index - 1] - excess[index])
                    entry = times[index - 1] + share * (times[index] - times[index - 1])
                    last_out = max(last_out, entry)
        results[case] = last_out - start
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--waves", help="wrdata file (default: $SIGNOFF_DIR/write.txt)")
    args = parser.parse_args(argv)
    try:
        waves = args.waves or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "write.txt")
        columns = read_waves(waves, required=("vdd",))
        results = write_times(columns, columns["vdd"][0])
    except (OSError, WaveError, WriteError) as error:
        print(f"write_time: {error}", file=sys.stderr)
        return 1
    for case, time in results.items():
        print(f"{case}: {time * 1e9:.3f} ns")
    print(f"time_ns = {max(results.values()) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
