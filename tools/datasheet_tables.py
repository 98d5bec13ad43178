#!/usr/bin/env python3
"""Datasheet tables from a signoff run of the macro: the model's search delay split, and the
strike boundary, sharing margin and recovery of the cell at each corner, as the model and
model_strike benches printed them."""

import argparse
import csv
import pathlib
import sys

from model_cases import read_figures

CORNERS = ("tt", "ss", "ff", "sf", "fs")
FIRST_CHARGES = (20, 50, 150, 1000)
RECOVERY_CHARGES = (50, 150, 1000)

# nodes that a strike on each group can move, by stored bit (a = c = bit)
MOVABLE = {0: {1: "ad", 2: "cb"}, 1: {1: "ab", 2: "cd"}}


class TableError(Exception):
    pass


def bench_figures(spec, bench, corner, complete):
    path = pathlib.Path(spec) / bench / corner / "command.log"
    if not path.is_file():
        raise TableError(f"{path} is missing")
    figures = read_figures(path.read_text())
    if complete not in figures:
        raise TableError(f"{path} holds no complete {bench} run")
    return figures


def row_values(spec):
    """{(row, corner): value} from the run's values.csv."""
    path = pathlib.Path(spec) / "values.csv"
    with open(path, newline="") as handle:
        return {(record["row"], record["where"]): float(record["value"]) for record in csv.DictReader(handle)}


def need(figures, name, corner):
    if name not in figures:
        raise TableError(f"{corner}: {name} is missing")
    return figures[name]


def delay_table(spec, runs):
    rows = row_values(spec)
    out = ["| Corner | search-line driver, key rise / fall | XOR, match rise / fall | tree, ematch rise / fall "
           "| encoder | setup | model search delay | transistor search delay |",
           "|---|---|---|---|---|---|---|---|"]
    for corner, figures in runs.items():
        value = {name: need(figures, name, corner) for name in (
            "sldrv_rise_ns", "sldrv_fall_ns", "xor_rise_ns", "xor_fall_ns", "tree_rise_ns", "tree_fall_ns",
            "encoder_ns", "setup_ns", "search_delay_ns")}
        transistors = rows.get(("search_delay", corner))
        out.append(f"| {corner} | {value['sldrv_rise_ns']:.3f} / {value['sldrv_fall_ns']:.3f} "
                   f"| {value['xor_rise_ns']:.3f} / {value['xor_fall_ns']:.3f} "
                   f"| {value['tree_rise_ns']:.3f} / {value['tree_fall_ns']:.3f} "
                   f"| {value['encoder_ns']:.3f} | {value['setup_ns']:.3f} | {value['search_delay_ns']:.3f} "
                   f"| {'not run' if transistors is None else f'{transistors:.3f}'} |")
    return "\n".join(out)


def charge(value):
    if value < 0:
        return "none"
    if value < 10:
        return f"{value:.2f}"
    return f"{value:.1f}" if value < 100 else f"{value:.0f}"


def boundary_table(runs):
    """Least charge on one node of the second group that flips the cell, against the charge on
    every movable node of the first group, struck at the same moment."""
    out = ["| Corner | stored bit | first group (nodes) | second node | "
           + " | ".join(f"{q} fC" if q < 1000 else "1 pC" for q in FIRST_CHARGES) + " |",
           "|---|---|---|---|" + "---|" * len(FIRST_CHARGES)]
    for corner, figures in runs.items():
        for state in (0, 1):
            for group in (1, 2):
                for node in MOVABLE[state][3 - group]:
                    flips = [charge(need(figures, f"boundary_s{state}_g{group}_{q}_{node}_flip_fc", corner))
                             for q in FIRST_CHARGES]
                    out.append(f"| {corner} | {state} | {group} ({', '.join(MOVABLE[state][group])}) | {node} | "
                               + " | ".join(flips) + " |")
    return "\n".join(out)


def equal_table(runs):
    out = ["| Corner | stored bit | pair 1 | pair 2 | pair 3 | pair 4 |", "|---|---|---|---|---|---|"]
    for corner, figures in runs.items():
        for state in (0, 1):
            cells = []
            for x in MOVABLE[state][1]:
                for y in MOVABLE[state][2]:
                    flip = need(figures, f"equal_s{state}_{x}{y}_flip_fc", corner)
                    cells.append(f"{x}, {y}: {charge(flip)}")
            out.append(f"| {corner} | {state} | " + " | ".join(cells) + " |")
    return "\n".join(out)


def margin_table(runs):
    out = ["| Corner | sharing margin at 150 fC (fC) | at 1 pC (fC) | recovery after "
           + ", ".join(f"{q} fC" if q < 1000 else "1 pC" for q in RECOVERY_CHARGES) + " (ns, worst of both bits and groups) |",
           "|---|---|---|---|"]
    for corner, figures in runs.items():
        recovery = []
        for q in RECOVERY_CHARGES:
            worst = max(need(figures, f"recovery_s{state}_g{group}_{q}_ns", corner)
                        for state in (0, 1) for group in (1, 2))
            recovery.append(f"{worst:.3f}")
        out.append(f"| {corner} | {need(figures, 'sharing_margin_fc', corner):.2f} "
                   f"| {need(figures, 'sharing_margin_1pc_fc', corner):.2f} | {', '.join(recovery)} |")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", help="spec folder of a signoff run of signoff/sigtag.toml")
    args = parser.parse_args()
    try:
        # the model bench runs at tt in signoff run, where its row is; other corners come from
        # signoff sim runs copied into the same folder, when there are any
        model = {corner: bench_figures(args.spec, "model", corner, "search_delay_ns") for corner in CORNERS
                 if corner == "tt" or (pathlib.Path(args.spec) / "model" / corner).is_dir()}
        strike = {corner: bench_figures(args.spec, "model_strike", corner, "strike_errors") for corner in CORNERS}
        print("Search delay split (ns), model\n")
        print(delay_table(args.spec, model))
        print("\nStrike boundary: least second-group charge that flips (fC)\n")
        print(boundary_table(strike))
        print("\nEqual charge on one node of each group: least charge that flips (fC)\n")
        print(equal_table(strike))
        print("\nSharing margin and recovery\n")
        print(margin_table(strike))
    except (OSError, TableError, KeyError, ValueError) as error:
        sys.exit(f"datasheet_tables: {error}")


if __name__ == "__main__":
    main()
