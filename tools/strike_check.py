#!/usr/bin/env python3
"""Check that every strike of a strike deck reached a node of the circuit.

ngspice gives a current source on a misnamed node a node of its own, which the strike then moves
by under a millivolt while the named net sits still. The strike decks therefore write the
voltage of every struck net (columns strike_fall_NAME and strike_rise_NAME); each must move from
its starting value by at least 10% of the supply, in the strike's direction. Prints each miss
and exits 1 when there is one, or when the file holds no strike.
"""

import argparse
import os
import sys

from waves import WaveError, read_waves

MOVE = 0.10


def missed(columns, vdd):
    names = [name for name in columns if name.startswith(("strike_fall_", "strike_rise_"))]
    if not names:
        raise WaveError("no strike column")
    misses = []
    for name in names:
        values = columns[name]
        if name.startswith("strike_fall_"):
            moved = values[0] - min(values)
        else:
            moved = max(values) - values[0]
        if moved < MOVE * vdd:
            misses.append((name, moved))
    return names, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--waves", help="wrdata file (default: $SIGNOFF_DIR/strikes.txt)")
    args = parser.parse_args(argv)
    try:
        waves = args.waves or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "strikes.txt")
        columns = read_waves(waves, required=("vdd",))
        names, misses = missed(columns, columns["vdd"][0])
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
