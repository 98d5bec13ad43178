#!/usr/bin/env python3
"""Glitch width at the entry match outputs of the glitch bench.

A cell strike's column is named CASE_ematch and must start above half supply, because its search
matches. A tree strike's column is named tree_SEARCH_CHARGEfc_NET_ematch: a matching search
(match) must start above half supply and a search that misses (miss) below it. A glitch is the
time that ematch spends on the far side of half supply from where it started, to the end of the
run when it never comes back. Prints each case, width_ns (the widest cell glitch), and for each
search and charge of the tree its widest glitch. Every kind of column must be there, or, with
--only, every kind of the cell strikes or of the tree strikes.
"""

import argparse
import os
import re
import sys

from waves import WaveError, crossings, read_passes, read_waves

TREE_COLUMN = re.compile(r"tree_(match|miss)_(\d+)fc_(\w+?)(?:_bit(\d+))?_ematch")
TREE_FIGURES = {("match", 50): "tree_width_ns", ("match", 150): "tree_width_150fc_ns",
                ("miss", 50): "tree_miss_width_ns", ("miss", 150): "tree_miss_width_150fc_ns"}
SEARCHES = {"match": "matching search", "miss": "missing search"}


class GlitchError(Exception):
    pass


def longest(columns, name, vdd, high):
    """Longest stay of a column on the far side of half supply, for one that starts high or low."""
    times = columns["time"]
    if (columns[name][0] > vdd / 2) != high:
        raise GlitchError(f"{name} starts {'low' if high else 'high'}, against its search")
    away = -1 if high else 1
    widest = 0.0
    left = None
    for time, direction in crossings(columns, name, vdd / 2, times[0], times[-1]):
        if direction == away:
            left = time
        elif left is not None:
            widest = max(widest, time - left)
            left = None
    if left is not None:
        widest = max(widest, times[-1] - left)
    return widest


def kind(name):
    """(search, charge in fC, net, missing bit) of a tree column, None for a cell column."""
    if not name.startswith("tree_"):
        return None
    parsed = TREE_COLUMN.fullmatch(name)
    if (not parsed or (parsed[1], int(parsed[2])) not in TREE_FIGURES
            or (parsed[1] == "miss") != (parsed[4] is not None)):
        raise GlitchError(f"{name} names no search and charge of the tree strikes")
    return parsed[1], int(parsed[2]), parsed[3], parsed[4]


def widths(columns, vdd):
    results = {}
    for name in columns:
        if not name.endswith("_ematch"):
            continue
        case = kind(name)
        high = case is None or case[0] == "match"
        results[name] = (case, longest(columns, name, vdd, high))
    if not results:
        raise GlitchError("no ematch column")
    return results


def read_runs(passes, folder):
    """Widths from every run of a list of runs, each wave file holding the columns listed."""
    results = {}
    for waves, _, listed in read_passes(passes):
        columns = read_waves(os.path.join(folder, waves), required=("vdd", *listed))
        found = widths(columns, columns["vdd"][0])
        unlisted = [name for name, (case, _) in found.items()
                    if case is not None and name not in listed]
        if unlisted:
            raise GlitchError(f"{waves}: {', '.join(unlisted)} not listed in {passes}")
        repeated = results.keys() & found.keys()
        if repeated:
            raise GlitchError(f"{waves}: {', '.join(sorted(repeated))} in two runs")
        results.update(found)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--waves", help="one wrdata file (default: $SIGNOFF_DIR/glitch.txt)")
    source.add_argument("--passes", help="list of runs written with the deck, their wave files "
                        "in $SIGNOFF_DIR")
    parser.add_argument("--only", choices=("cells", "tree"),
                        help="judge the cell strikes or the tree strikes alone")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if args.passes:
            results = read_runs(args.passes, folder)
        else:
            waves = args.waves or os.path.join(folder, "glitch.txt")
            columns = read_waves(waves, required=("vdd",))
            results = widths(columns, columns["vdd"][0])
    except (OSError, WaveError, GlitchError) as error:
        print(f"glitch_width: {error}", file=sys.stderr)
        return 1

    cells = [width for case, width in results.values() if case is None]
    trees = {key: [] for key in TREE_FIGURES}
    for case, width in results.values():
        if case is not None:
            trees[case[:2]].append(width)
    missing = ["cell strikes"] if not cells and args.only != "tree" else []
    if args.only != "cells":
        missing += [f"{SEARCHES[search]} at {charge} fC" for (search, charge), found in trees.items()
                    if not found]
    stray = (args.only == "cells" and any(trees.values())) or (args.only == "tree" and cells)
    if stray:
        print(f"glitch_width: {'tree' if args.only == 'cells' else 'cell'} columns in a run of the"
              f" {args.only} strikes alone", file=sys.stderr)
        return 1
    if missing:
        print(f"glitch_width: no ematch column for {', '.join(missing)}", file=sys.stderr)
        return 1

    for name, (case, width) in results.items():
        if case is None:
            print(f"{name}: longest glitch {width * 1e9:.3f} ns")
        else:
            search, charge, net, bit = case
            side = "below" if search == "match" else "above"
            missing = f" (bit {bit})" if bit is not None else ""
            print(f"{name}: {SEARCHES[search]}{missing}, {charge} fC on {net}, ematch {side}"
                  f" half supply for {width * 1e9:.3f} ns")
    if args.only != "tree":
        print(f"width_ns = {max(cells) * 1e9:.3f}")
    if args.only != "cells":
        for key, figure in TREE_FIGURES.items():
            print(f"{figure} = {max(trees[key]) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
