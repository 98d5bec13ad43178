#!/usr/bin/env python3
"""Datasheet plots from a signoff run of the macro: one lookup's waveforms and a strike's recovery."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from expected import read_expected  # noqa: E402
from stimulus import SAMPLE_AFTER_EDGE_NS  # noqa: E402
from waves import read_waves  # noqa: E402

KEY_SETUP_NS = 5.0


def lookup_plot(run, expect, number, out):
    columns = read_waves(run / "search" / "tt" / "search.txt",
                         required=("key0", "sl0", "slb0", "ematch15", "hit_next", "index_next0", "clk", "hit"))
    lookup = read_expected(expect)[number - 1]
    edge = lookup["sample_ns"] - SAMPLE_AFTER_EDGE_NS
    start, stop = edge - KEY_SETUP_NS - 0.5, edge + 1.5
    times = [time * 1e9 for time in columns["time"]]
    keep = [place for place, time in enumerate(times) if start <= time <= stop]
    time_ns = [times[place] for place in keep]

    panels = [
        ("key pin and search lines", ("key0", "sl0", "slb0")),
        ("entry 15 match", ("ematch15",)),
        ("register inputs", ("hit_next", "index_next3", "index_next0")),
        ("clock and registered hit", ("clk", "hit")),
    ]
    figure, axes = plt.subplots(len(panels), 1, figsize=(6.4, 6.0), sharex=True)
    for axis, (title, names) in zip(axes, panels):
        for name in names:
            axis.plot(time_ns, [columns[name][place] for place in keep], label=name, linewidth=1.2)
        axis.set_ylabel("V")
        axis.set_title(title, fontsize=9, loc="left")
        axis.legend(fontsize=7, loc="center right")
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle(f"Lookup {number} (key {lookup['key']}), search bench at tt, extracted tiles", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def strike_plot(run, corners, strike_ns, out):
    figure, axes = plt.subplots(1, len(corners), figsize=(3.4 * len(corners), 3.0), sharey=False)
    if len(corners) == 1:
        axes = [axes]
    for axis, corner in zip(axes, corners):
        columns = read_waves(run / "seu" / corner / "seu.txt",
                             required=("s0g1_a", "s0g1_b", "s0g1_c", "s0g1_d"))
        times = [time * 1e9 - strike_ns for time in columns["time"]]
        keep = [place for place, time in enumerate(times) if -0.2 <= time <= 2.5]
        for node in "abcd":
            name = f"s0g1_{node}"
            axis.plot([times[place] for place in keep], [columns[name][place] for place in keep],
                      label=node, linewidth=1.2)
        axis.axvline(2.0, color="grey", linestyle="--", linewidth=0.8)
        axis.set_title(f"{corner}", fontsize=9)
        axis.set_xlabel("time after strike start (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("cell node (V)")
    axes[0].legend(fontsize=7)
    figure.suptitle("150 fC on the off-drains of group 1 (a = c = 0), seu bench, extracted tile", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="spec folder of a signoff run of signoff/sigtag.toml")
    parser.add_argument("--expect", default="build/stim/search.expect")
    parser.add_argument("--lookup", type=int, default=9, help="1-based lookup of the search case set")
    parser.add_argument("--strike-ns", type=float, default=1.0)
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    run, out = pathlib.Path(args.run), pathlib.Path(args.out)
    try:
        lookup_plot(run, args.expect, args.lookup, out / "sigtag_lookup.png")
        strike_plot(run, ("tt", "sf"), args.strike_ns, out / "sigtag_strike.png")
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
