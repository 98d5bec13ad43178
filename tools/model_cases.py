#!/usr/bin/env python3
"""Cases of the model bench: a macro scenario as pin events for the model, and the strike cases."""

import argparse
import pathlib
import sys

from stimulus import BITS, ENTRIES, INPUT_BUSES, INPUT_PINS, SAMPLE_AFTER_EDGE_NS, Scenario, ScenarioError

STRIKE_CHARGE_FC = 150.0

# nodes that a strike can move in each state (a = c = state), by group
MOVABLE = {0: {1: "ad", 2: "cb"}, 1: {1: "ab", 2: "cd"}}


class CaseError(Exception):
    pass


def bus_value(scenario, name, width, time_ns):
    return sum(scenario.pins[f"{name}{bit}"].level_at(time_ns) << bit for bit in range(width))


def events(scenario):
    """Presets, then the state of every input at each time one changes, then the expected
    lookups, merged in time order."""
    out = [f"preset {entry} {scenario.preset[entry]:04x}" for entry in range(ENTRIES)]
    times = sorted({time for pin in scenario.pins.values() for time, _ in pin.steps})
    timed = []
    for time_ns in times:
        words = [f"{bus_value(scenario, name, width, time_ns):04x}" for name, width in INPUT_BUSES]
        words += [str(scenario.pins[name].level_at(time_ns)) for name in INPUT_PINS]
        timed.append((time_ns, 0, f"pins {time_ns:.3f} " + " ".join(words)))
    for edge, key, hit, index, multi, line_number in scenario.lookups:
        sample = edge + SAMPLE_AFTER_EDGE_NS
        timed.append((sample, 1, f"expect {sample:.3f} {hit} {index} {multi}"))
    out += [line for _, _, line in sorted(timed)]
    return "\n".join(out) + "\n"


def read_figures(text):
    """name = number lines, as the block decks echo them."""
    figures = {}
    for raw in text.splitlines():
        words = raw.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                continue
    return figures


def strike_cases(figures):
    """Strike cases with the behaviour each must show.

    A 150 fC strike on the movable nodes of one group must recover (the specification). A pair
    struck on both groups must flip at the lowest charge that flipped the transistor cell, hold
    at the highest charge that it held, and do at 1.5 times the flip charge what the transistors
    did there.
    """
    cases = []
    for state in (0, 1):
        for group in (1, 2):
            charges = {node: STRIKE_CHARGE_FC for node in MOVABLE[state][group]}
            cases.append((f"group_s{state}_g{group}_150fc", state, charges, "hold"))
        for x in MOVABLE[state][1]:
            for y in MOVABLE[state][2]:
                name = f"pair_s{state}_{x}{y}"
                hold, flip = need(figures, f"{name}_hold_fc"), need(figures, f"{name}_flip_fc")
                if hold > 0:
                    cases.append((f"{name}_{hold:g}fc", state, {x: hold, y: hold}, "hold"))
                if flip > 0:
                    if hold >= flip:
                        raise CaseError(f"{name}: held at {hold:g} fC but flipped at {flip:g} fC")
                    cases.append((f"{name}_{flip:g}fc", state, {x: flip, y: flip}, "flip"))
                    above = need(figures, f"{name}_above_flipped")
                    if above not in (0, 1):
                        raise CaseError(f"{name}_above_flipped is {above:g}, not 0 or 1")
                    charge = 1.5 * flip
                    cases.append((f"{name}_{charge:g}fc", state, {x: charge, y: charge},
                                  "flip" if above else "hold"))
    lines = []
    for name, state, charges, expected in cases:
        values = " ".join(f"{charges.get(node, 0.0):g}" for node in "abcd")
        lines.append(f"strike {name} {state} {values} {expected}")
    return "\n".join(lines) + "\n"


def need(figures, name):
    if name not in figures:
        raise CaseError(f"{name} is missing")
    return figures[name]


def model_parameters(figures):
    """The parameter file of the model for one corner."""
    scalars = ("sldrv_rise_ns", "sldrv_fall_ns", "xor_rise_ns", "xor_fall_ns", "tree_rise_ns",
               "tree_fall_ns", "encoder_ns", "setup_ns", "column_pj", "ematch_pj", "capture_pj",
               "idle_clock_pj", "write_pj", "cell_leakage_na", "vdd")
    lines = [f"{name} {need(figures, name):.6g}" for name in scalars]
    for state in (0, 1):
        for group in (1, 2):
            prefix = f"group_s{state}_g{group}"
            lines.append(f"group {state} {group} {need(figures, prefix + '_flip_fc'):.6g}"
                         f" {need(figures, prefix + '_recovery_ns'):.6g}")
        for x in MOVABLE[state][1]:
            for y in MOVABLE[state][2]:
                lines.append(f"pair {state} {'abcd'.index(x)} {'abcd'.index(y)}"
                             f" {need(figures, f'pair_s{state}_{x}{y}_flip_fc'):.6g}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("scenario", help="scenario file (tests/cases/*.txt)")
    parser.add_argument("out", help="events file to write")
    args = parser.parse_args()
    try:
        scenario = Scenario(pathlib.Path(args.scenario).read_text())
    except (OSError, ScenarioError) as error:
        sys.exit(f"model_cases: {args.scenario}: {error}")
    pathlib.Path(args.out).write_text(events(scenario))


if __name__ == "__main__":
    main()
