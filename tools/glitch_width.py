#!/usr/bin/env python3
"""Glitch width at the entry match outputs of the glitch bench.

Every column named CASE_ematch must start above half supply (a matching search). The width of a
glitch is the time between a fall through half supply and the next rise through it; a fall with
no later rise counts to the end of the run. Prints each case, width_ns (the longest glitch of the
cell strikes, 0 when ematch never falls) and tree_width_ns (the same for the columns named
tree_NET_ematch, whose strikes hit the match tree). Both kinds of column must be there.
"""

import argparse
import os
import sys

from waves import WaveError, crossings, read_waves


class GlitchError(Exception):
    pass


def widths(columns, vdd):
    times = columns["time"]
    names = [name for name in columns if name.endswith("_ematch")]
    if not names:
        raise GlitchError("no ematch column")
    results = {}
    for name in names:
        if columns[name][0] < vdd / 2:
            raise GlitchError(f"{name} starts low, so its search does not match")
        longest = 0.0
        fall = None
        for time, direction in crossings(columns, name, vdd / 2, times[0], times[-1]):
            if direction < 0:
                fall = time
            elif fall is not None:
                longest = max(longest, time - fall)
                fall = None
        if fall is not None:
            longest = max(longest, times[-1] - fall)
        results[name] = longest
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--waves", help="wrdata file (default: $SIGNOFF_DIR/glitch.txt)")
    args = parser.parse_args(argv)
    try:
        waves = args.waves or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "glitch.txt")
        columns = read_waves(waves, required=("vdd",))
        results = widths(columns, columns["vdd"][0])
    except (OSError, WaveError, GlitchError) as error:
        print(f"glitch_width: {error}", file=sys.stderr)
        return 1
    cells = [width for name, width in results.items() if not name.startswith("tree_")]
    trees = [width for name, width in results.items() if name.startswith("tree_")]
    if not cells or not trees:
        print(f"glitch_width: no {'cell' if not cells else 'tree'} ematch column in {waves}",
              file=sys.stderr)
        return 1
    for name, width in results.items():
        print(f"{name}: longest glitch {width * 1e9:.3f} ns")
    print(f"width_ns = {max(cells) * 1e9:.3f}")
    print(f"tree_width_ns = {max(trees) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
