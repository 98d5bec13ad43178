#!/usr/bin/env python3
"""Datasheet tables from a signoff run of the macro: the model's search delay split and the
upset node pairs of the cell, at each corner, as the model bench printed them."""

import argparse
import csv
import pathlib
import sys

from model_cases import MOVABLE, read_figures

CORNERS = ("tt", "ss", "ff", "sf", "fs")


class TableError(Exception):
    pass


def model_figures(spec, corner):
    path = pathlib.Path(spec) / "model" / corner / "command.log"
    if not path.is_file():
        raise TableError(f"{path} is missing")
    figures = read_figures(path.read_text())
    if "strike_errors" not in figures:
        raise TableError(f"{path} holds no complete model run")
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
    return "none up to 1500" if value < 0 else f"{value:.1f}"


def upset_table(runs):
    out = ["| Corner | stored bit (a, c) | nodes struck (group 1, group 2) | flips at (fC) | held at (fC) |",
           "|---|---|---|---|---|"]
    for corner, figures in runs.items():
        for state in (0, 1):
            for x in MOVABLE[state][1]:
                for y in MOVABLE[state][2]:
                    name = f"pair_s{state}_{x}{y}"
                    flip = need(figures, f"{name}_flip_fc", corner)
                    hold = need(figures, f"{name}_hold_fc", corner)
                    held = "below 10" if hold < 0 else f"{hold:.1f}"
                    out.append(f"| {corner} | {state} | {x}, {y} | {charge(flip)} | {held} |")
    return "\n".join(out)


def group_table(runs):
    out = ["| Corner | stored bit | group | flips at (fC) | recovery after 150 fC (ns) |",
           "|---|---|---|---|---|"]
    for corner, figures in runs.items():
        for state in (0, 1):
            for group in (1, 2):
                name = f"group_s{state}_g{group}"
                out.append(f"| {corner} | {state} | {group} ({', '.join(MOVABLE[state][group])}) "
                           f"| {charge(need(figures, name + '_flip_fc', corner))} "
                           f"| {need(figures, name + '_recovery_ns', corner):.3f} |")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", help="spec folder of a signoff run of signoff/sigtag.toml")
    args = parser.parse_args()
    try:
        runs = {corner: model_figures(args.spec, corner) for corner in CORNERS}
        print("Search delay split (ns), model\n")
        print(delay_table(args.spec, runs))
        print("\nUpset node pairs, struck together with equal charge\n")
        print(upset_table(runs))
        print("\nOne group struck alone\n")
        print(group_table(runs))
    except (OSError, TableError, KeyError, ValueError) as error:
        sys.exit(f"datasheet_tables: {error}")


if __name__ == "__main__":
    main()
