#!/usr/bin/env python3
"""Check that every strike of a strike deck reached a node of the circuit.

ngspice gives a current source on a misnamed node a node of its own, which the strike then moves
by under a millivolt while the named net sits still. The strike decks therefore write the
voltage of every struck net (columns strike_fall_NAME and strike_rise_NAME); each must move from
its starting value by at least 10% of the supply, in the strike's direction. A net that a strong
driver holds (strike_held_rise_NAME, strike_held_fall_NAME) must move by 2%, still far above the millivolt of a misnamed
node. Prints each miss
and exits 1 when there is one, or when a file holds no strike. A deck that runs more than once
writes a strike file a run and lists them (--passes).
"""

import argparse
import os
import sys

from waves import WaveError, read_passes, read_waves

MOVE = 0.10
HELD_MOVE = 0.02


def missed(columns, vdd):
    names = [name for name in columns
             if name.startswith(("strike_fall_", "strike_rise_", "strike_held_rise_",
                                 "strike_held_fall_"))]
    if not names:
        raise WaveError("no strike column")
    misses = []
    for name in names:
        values = columns[name]
        if name.startswith(("strike_fall_", "strike_held_fall_")):
            moved = values[0] - min(values)
        else:
            moved = max(values) - values[0]
        if moved < (HELD_MOVE if name.startswith("strike_held_") else MOVE) * vdd:
            misses.append((name, moved))
    return names, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--waves", help="wrdata file (default: $SIGNOFF_DIR/strikes.txt)")
    source.add_argument("--passes", help="list of runs written with the deck, their strike files "
                        "in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    names = []
    misses = []
    try:
        if args.passes:
            files = [os.path.join(folder, strikes) for _, strikes, _ in read_passes(args.passes)]
        else:
            files = [args.waves or os.path.join(folder, "strikes.txt")]
        for path in files:
            columns = read_waves(path, required=("vdd",))
            checked, missed_here = missed(columns, columns["vdd"][0])
            names += checked
            misses += missed_here
    except (OSError, WaveError) as error:
        print(f"strike_check: {error}", file=sys.stderr)
        return 1
    for name, moved in misses:
        print(f"strike_check: {name} moved {moved * 1e3:.1f} mV, so its strike reached no net",
              file=sys.stderr)
    print(f"strike_check: {len(names) - len(misses)} of {len(names)} strikes reached their net")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
