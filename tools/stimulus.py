#!/usr/bin/env python3
"""Turn a macro scenario (tests/cases/*.txt) into bench stimulus and the expected lookups.

The stimulus file holds a PWL source and a kit buffer for every macro input, the .ic presets of
every cell, the .tran card and a .save list. The expected file holds, for each lookup, the time
at which the registered outputs are sampled and their expected values. With --pack the lookups
run a few cycles apart and an idle window follows them, for a deck that composes the average of
the full timeline from the two windows.

Scenario lines, in order:
    seed N              seed for 'random' keys and tags
    preset E TAG        contents of entry E at power-up, by .ic (every entry needs one)
    valid MASK          the valid flags from here on (16-bit hex)
    write E TAG         one write cycle; valid[E] is held low during it
    search KEY          one lookup; KEY is hex, 'random', or 'tag E' (the tag entry E holds now)
    idle N              N clock cycles with search low
    spacing N           from here on, N clock cycles from one lookup's capture edge to the next
TAG takes the same forms as KEY.
"""

import argparse
import pathlib
import random
import sys

from gen_netlists import cell_node

ENTRIES = 16
BITS = 16

# pin timing of the macro (ns)
CLOCK_NS = 20.0
KEY_SETUP_NS = 5.0
SEARCH_HOLD_NS = 2.0
KEY_HOLD_NS = CLOCK_NS / 2 + 1.0    # 1 ns past the falling edge, which takes the second sample
WRITE_SETUP_NS = 1.0
WEN_PULSE_NS = 5.0                  # the datasheet minimum
WRITE_HOLD_NS = 2.0
RESET_NS = 4.0
EDGE_NS = 0.1
OUTPUT_VALID_NS = 4.0               # outputs valid after the falling edge (datasheet)
SAMPLE_AFTER_EDGE_NS = CLOCK_NS / 2 + OUTPUT_VALID_NS

INPUT_BUSES = (("key", BITS), ("valid", ENTRIES), ("wdata", BITS), ("waddr", 4))
INPUT_PINS = ("search", "clk", "rst_n", "wen")
OUTPUT_NODES = ("hit", "hit_index3", "hit_index2", "hit_index1", "hit_index0", "multi_hit")


class ScenarioError(Exception):
    pass


class Waveform:
    """Logic levels of one pin as a list of (time_ns, level) steps."""

    def __init__(self, level=0):
        self.steps = [(0.0, level)]

    def set(self, time_ns, level):
        last_time, last_level = self.steps[-1]
        if time_ns < last_time:
            raise ScenarioError(f"pin event at {time_ns} ns lies before {last_time} ns")
        if time_ns == last_time and len(self.steps) > 1:
            # two commands at one instant: the later one wins
            self.steps.pop()
            self.set(time_ns, level)
            return
        if level == last_level:
            return
        if time_ns < last_time + EDGE_NS:
            raise ScenarioError(f"pin toggles twice within one edge at {time_ns} ns")
        self.steps.append((time_ns, level))

    def level_at(self, time_ns):
        level = self.steps[0][1]
        for step_time, step_level in self.steps:
            if step_time <= time_ns:
                level = step_level
        return level

    def pwl(self):
        points = ["0 0" if self.steps[0][1] == 0 else "0 {vdd}"]
        for time_ns, level in self.steps[1:]:
            before = "0" if level else "{vdd}"
            after = "{vdd}" if level else "0"
            points.append(f"{time_ns:.3f}n {before} {time_ns + EDGE_NS:.3f}n {after}")
        return points


def parse_value(word_list, rng, tags, line_number):
    if not word_list:
        raise ScenarioError(f"line {line_number}: a value is missing")
    if word_list[0] == "random":
        return rng.getrandbits(BITS)
    if word_list[0] == "tag":
        if len(word_list) < 2:
            raise ScenarioError(f"line {line_number}: 'tag' needs an entry")
        entry = parse_entry(word_list[1], line_number)
        if tags[entry] is None:
            raise ScenarioError(f"line {line_number}: entry {entry} holds no tag yet")
        return tags[entry]
    try:
        value = int(word_list[0], 16)
    except ValueError:
        raise ScenarioError(f"line {line_number}: '{word_list[0]}' is not a hex value") from None
    if not 0 <= value < (1 << BITS):
        raise ScenarioError(f"line {line_number}: {word_list[0]} does not fit in {BITS} bits")
    return value


def parse_entry(word, line_number):
    try:
        entry = int(word)
    except ValueError:
        raise ScenarioError(f"line {line_number}: '{word}' is not an entry number") from None
    if not 0 <= entry < ENTRIES:
        raise ScenarioError(f"line {line_number}: entry {entry} is out of range")
    return entry


def expected_lookup(key, tags, valid):
    matches = [entry for entry in range(ENTRIES) if valid >> entry & 1 and tags[entry] == key]
    hit = 1 if matches else 0
    index = matches[0] if matches else 0
    multi = 1 if len(matches) > 1 else 0
    return hit, index, multi


class Scenario:
    def __init__(self, text, packed=None):
        self.packed = packed
        self.rng = random.Random(1)
        self.tags = [None] * ENTRIES
        self.preset = [None] * ENTRIES
        self.valid = 0
        self.pins = {}
        for name, width in INPUT_BUSES:
            for bit in range(width):
                self.pins[f"{name}{bit}"] = Waveform()
        for name in INPUT_PINS:
            self.pins[name] = Waveform()
        self.lookups = []
        self.time_ns = RESET_NS
        self.spacing = 1
        self.long_spacings = set()
        self.searching = False
        self.last_capture = None
        self.pins["rst_n"].set(RESET_NS, 1)
        self.parse(text)
        self.finish()

    def set_bus(self, name, width, value, time_ns):
        for bit in range(width):
            self.pins[f"{name}{bit}"].set(time_ns, value >> bit & 1)

    def next_capture_edge(self, earliest_key_ns):
        edge = CLOCK_NS / 2
        while edge - KEY_SETUP_NS < earliest_key_ns:
            edge += CLOCK_NS
        return edge

    def parse(self, text):
        started = False
        for line_number, raw in enumerate(text.splitlines(), 1):
            words = raw.split("#", 1)[0].split()
            if not words:
                continue
            command, rest = words[0], words[1:]
            if command == "seed":
                if started:
                    raise ScenarioError(f"line {line_number}: 'seed' must come first")
                try:
                    self.rng = random.Random(int(rest[0]))
                except (IndexError, ValueError):
                    raise ScenarioError(f"line {line_number}: 'seed' needs a number") from None
                continue
            started = True
            if command == "preset":
                if len(rest) < 2:
                    raise ScenarioError(f"line {line_number}: 'preset' needs an entry and a tag")
                if self.lookups or any(step for pin in self.pins.values() for step in pin.steps[1:]
                                       if pin is not self.pins["rst_n"]):
                    raise ScenarioError(f"line {line_number}: presets come before any cycle")
                entry = parse_entry(rest[0], line_number)
                value = parse_value(rest[1:], self.rng, self.tags, line_number)
                self.tags[entry] = value
                self.preset[entry] = value
            elif command == "valid":
                try:
                    self.valid = int(rest[0], 16)
                except (IndexError, ValueError):
                    raise ScenarioError(f"line {line_number}: 'valid' needs a hex mask") from None
                self.set_bus("valid", ENTRIES, self.valid, self.time_ns)
            elif command == "write":
                if len(rest) < 2:
                    raise ScenarioError(f"line {line_number}: 'write' needs an entry and a tag")
                entry = parse_entry(rest[0], line_number)
                value = parse_value(rest[1:], self.rng, self.tags, line_number)
                self.write(entry, value)
            elif command == "search":
                key = parse_value(rest, self.rng, self.tags, line_number)
                self.search(key, line_number)
            elif command == "idle":
                try:
                    cycles = int(rest[0])
                except (IndexError, ValueError):
                    raise ScenarioError(f"line {line_number}: 'idle' needs a cycle count") from None
                self.end_search()
                self.time_ns += cycles * CLOCK_NS
            elif command == "spacing":
                try:
                    self.spacing = int(rest[0])
                except (IndexError, ValueError):
                    raise ScenarioError(f"line {line_number}: 'spacing' needs a cycle count") from None
                if self.spacing < 1:
                    raise ScenarioError(f"line {line_number}: spacing must be one cycle or more")
                if self.packed:
                    if self.spacing <= self.packed[0]:
                        raise ScenarioError(f"line {line_number}: a spacing of {self.spacing} cycles"
                                            f" cannot be packed to {self.packed[0]}")
                    self.long_spacing = self.spacing
                    self.spacing = self.packed[0]
            else:
                raise ScenarioError(f"line {line_number}: unknown command '{command}'")
        missing = [entry for entry in range(ENTRIES) if self.preset[entry] is None]
        if missing:
            raise ScenarioError(f"entries without a preset: {missing}")

    def write(self, entry, value):
        self.end_search()
        start = self.time_ns
        self.pins[f"valid{entry}"].set(start, 0)
        self.set_bus("waddr", 4, entry, start)
        self.set_bus("wdata", BITS, value, start)
        self.pins["wen"].set(start + WRITE_SETUP_NS, 1)
        self.pins["wen"].set(start + WRITE_SETUP_NS + WEN_PULSE_NS, 0)
        self.time_ns = start + WRITE_SETUP_NS + WEN_PULSE_NS + WRITE_HOLD_NS
        self.pins[f"valid{entry}"].set(self.time_ns, self.valid >> entry & 1)
        self.tags[entry] = value

    def search(self, key, line_number):
        if self.packed:
            if self.spacing != self.packed[0]:
                raise ScenarioError(f"line {line_number}: a packed lookup needs a spacing first")
            self.long_spacings.add(self.long_spacing)
        earliest = self.time_ns
        if self.last_capture is not None:
            earliest = max(earliest, self.last_capture + (self.spacing - 1) * CLOCK_NS
                           + KEY_HOLD_NS)
        edge = self.next_capture_edge(earliest)
        key_time = edge - KEY_SETUP_NS
        self.set_bus("key", BITS, key, key_time)
        if not self.searching:
            self.pins["search"].set(key_time, 1)
            self.searching = True
        if self.spacing > 1:
            self.pins["search"].set(edge + SEARCH_HOLD_NS, 0)
            self.searching = False
        hit, index, multi = expected_lookup(key, self.tags, self.valid_now(key_time))
        self.lookups.append((edge, key, hit, index, multi, line_number))
        self.last_capture = edge
        self.time_ns = edge + KEY_HOLD_NS

    def valid_now(self, time_ns):
        return sum(self.pins[f"valid{entry}"].level_at(time_ns) << entry for entry in range(ENTRIES))

    def end_search(self):
        if self.searching:
            self.pins["search"].set(self.time_ns, 0)
            self.searching = False

    def finish(self):
        self.end_search()
        if not self.lookups:
            raise ScenarioError("the scenario has no lookups")
        self.window_start_ns = self.lookups[0][0] - KEY_SETUP_NS
        self.window_stop_ns = self.window_start_ns + len(self.lookups) * self.spacing * CLOCK_NS
        last = max([self.time_ns, self.window_stop_ns] + [edge for edge, *_ in self.lookups])
        self.stop_ns = last + CLOCK_NS
        if self.packed:
            if len(self.long_spacings) != 1:
                raise ScenarioError("packed lookups need one spacing for all of them")
            spacing, idle_cycles = self.packed
            self.long_spacing = self.long_spacings.pop()
            self.idle_start_ns = self.window_stop_ns
            self.idle_stop_ns = self.idle_start_ns + idle_cycles * CLOCK_NS
            self.stop_ns = max(self.stop_ns, self.idle_stop_ns)
        clock = self.pins["clk"]
        edge = CLOCK_NS / 2
        while edge < self.stop_ns:
            clock.set(edge, 1)
            clock.set(edge + CLOCK_NS / 2, 0)
            edge += CLOCK_NS

    def stimulus(self, instance, array=None, entries=None):
        out = ["* Generated by tools/stimulus.py; edit the scenario, not this file.",
               "* macro inputs: PWL sources through kit buffers on their own supply"]
        names = [f"{name}{bit}" for name, width in INPUT_BUSES for bit in reversed(range(width))]
        names += list(INPUT_PINS)
        for name in names:
            points = self.pins[name].pwl()
            out.append(f"vsrc_{name} src_{name} 0 pwl(" + points[0])
            for point in points[1:]:
                out.append(f"+ {point}")
            out.append("+ )")
            out.append(f"xpin_{name} src_{name} 0 0 vdd_pins vdd_pins {name} sky130_fd_sc_hd__buf_2")
        out.append("")
        out.append(self.presets(array or f"{instance}.xarray", entries))
        out.append("* lookup window for supply measures: first key edge plus one spacing per lookup")
        out.append(f".csparam window_start={self.window_start_ns:.3f}e-9")
        out.append(f".csparam window_stop={self.window_stop_ns:.3f}e-9")
        out.append(f".csparam lookups={len(self.lookups)}")
        if self.packed:
            spacing, idle_cycles = self.packed
            omitted = len(self.lookups) * (self.long_spacing - spacing)
            out.append(f"* lookups packed {spacing} cycles apart, then {idle_cycles} idle cycles that"
                       f" stand for the {omitted} omitted ones")
            out.append(f".csparam idle_start={self.idle_start_ns:.3f}e-9")
            out.append(f".csparam idle_stop={self.idle_stop_ns:.3f}e-9")
            out.append(f".csparam idle_cycles={idle_cycles}")
            out.append(f".csparam omitted_cycles={omitted}")
            out.append(f".csparam full_window={len(self.lookups) * self.long_spacing * CLOCK_NS:.3f}e-9")
        # Without the fourth field ngspice caps its time step at the 0.1 ns print step. Between
        # clock edges the step doubles from point to point and tops out near 4 ns, so a 10 ns
        # cap never binds. A 1 ns cap added about 8 points to every idle clock edge.
        # uic: the whole macro's operating point fell back to dynamic gmin stepping in the power
        # and search decks (about ten minutes), and a transient operating point ignores .ic. The
        # run starts instead from the presets below, with every other node at 0 V. In a 30 ns copy
        # of the power deck at tt the cold start moved one stored node by 0.82 V for about 60 ps
        # and every cell kept its preset; the reset release (4 ns) and the first clock edge
        # (10 ns) come long after.
        out.append(f".tran 0.1n {self.stop_ns:.1f}n 0 10n uic")
        out.append(".save " + " ".join(f"v({node})" for node in OUTPUT_NODES))
        return "\n".join(out) + "\n"

    def presets(self, array, entries=None):
        out = ["* cell contents at power-up"]
        for entry in entries if entries is not None else range(ENTRIES):
            for bit in range(BITS):
                level = self.preset[entry] >> bit & 1
                high, low = ("{vdd}", "0") if level else ("0", "{vdd}")
                node = {net: f"{array}.{cell_node(entry, bit, net)}" for net in "abcd"}
                out.append(f".ic v({node['a']})={high} v({node['c']})={high}"
                           f" v({node['b']})={low} v({node['d']})={low}")
        return "\n".join(out) + "\n"

    def expected(self):
        out = ["# Generated by tools/stimulus.py: sample_ns hit index multi_hit key line"]
        for edge, key, hit, index, multi, line_number in self.lookups:
            out.append(f"{edge + SAMPLE_AFTER_EDGE_NS:.3f} {hit} {index} {multi} {key:04x} {line_number}")
        return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("scenario", help="scenario file")
    parser.add_argument("--out", required=True, help="folder for NAME.inc and NAME.expect")
    parser.add_argument("--instance", default="xmacro", help="name of the macro instance in the bench")
    parser.add_argument("--presets-only", metavar="ARRAY",
                        help="write only the .ic presets, for an array instance of this name")
    parser.add_argument("--pack", nargs=2, type=int, metavar=("SPACING", "IDLE"),
                        help="run the lookups SPACING cycles apart, then IDLE idle cycles, for a deck"
                             " that composes the average of the full timeline")
    parser.add_argument("--name", help="stem of the written files (default: the scenario's)")
    parser.add_argument("--array", help="path of the array instance for the presets"
                                        " (default: INSTANCE.xarray)")
    parser.add_argument("--entries", nargs="+", type=int, metavar="ENTRY",
                        help="preset only these entries, for a deck that holds no other cells")
    args = parser.parse_args()
    path = pathlib.Path(args.scenario)
    name = args.name or path.stem
    if args.pack and (args.pack[0] < 2 or args.pack[1] < 1):
        sys.exit("stimulus: --pack needs a spacing of two cycles or more and one idle cycle or more")
    try:
        scenario = Scenario(path.read_text(), packed=args.pack)
    except (OSError, ScenarioError) as error:
        sys.exit(f"stimulus: {path}: {error}")
    folder = pathlib.Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    if args.entries and not all(0 <= entry < ENTRIES for entry in args.entries):
        sys.exit(f"stimulus: entries must lie between 0 and {ENTRIES - 1}")
    if args.presets_only:
        (folder / f"{name}.inc").write_text(scenario.presets(args.presets_only, args.entries))
        return
    (folder / f"{name}.inc").write_text(scenario.stimulus(args.instance, args.array, args.entries))
    (folder / f"{name}.expect").write_text(scenario.expected())


if __name__ == "__main__":
    main()
