#!/usr/bin/env python3
"""Time-step convergence of the timing figures.

'variant' writes a copy of the sign-off configuration whose timing benches run with gear
integration and a finer maximum step; 'compare' holds the figures of a run on that copy to those
of a run on the sign-off settings.
"""

import argparse
import pathlib
import re
import sys
import tomllib

CONFIG = "signoff/sigtag.toml"

# Maximum time step of each bench in the copy, five times finer than its sign-off card: the search
# deck's points lie about 0.2 ns apart around the edges, and the seu and write decks step at most
# 20 ps.
FINE_STEP_S = {"search": 0.04e-9, "seu": 4e-12, "write": 4e-12}
MINUTES_FACTOR = 6
TOLERANCE_NS = 0.020

SCALE = (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3),
         ("k", 1e3))
TRAN = re.compile(r"^(\s*\.?tran)\s+(.*)$", re.IGNORECASE)


class ConvergeError(Exception):
    pass


def spice_number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)", word.lower())
    if not match:
        raise ConvergeError(f"'{word}' is not a SPICE number")
    value, suffix = float(match.group(1)), match.group(2)
    for name, scale in SCALE:
        if suffix.startswith(name):
            return value * scale
    if suffix and suffix != "s":
        raise ConvergeError(f"'{word}' has an unknown scale")
    return value


def refine_tran(line, max_step_s):
    """The transient card with its print step and maximum step both at most max_step_s."""
    match = TRAN.match(line)
    if not match:
        raise ConvergeError(f"not a transient card: '{line}'")
    words = match.group(2).split()
    flags = [word for word in words if not re.match(r"[-+]?[0-9.]", word)]
    numbers = [spice_number(word) for word in words if word not in flags]
    if len(numbers) < 2:
        raise ConvergeError(f"the transient card '{line}' has no step and stop time")
    step, stop = numbers[0], numbers[1]
    start = numbers[2] if len(numbers) > 2 else 0.0
    if len(numbers) > 3 and numbers[3] < max_step_s:
        raise ConvergeError(f"'{line}' already steps finer than {max_step_s:g} s")
    fields = [f"{min(step, max_step_s):g}", f"{stop:g}", f"{start:g}", f"{max_step_s:g}"] + flags
    return f"{match.group(1)} {' '.join(fields)}"


def refine_file(text, max_step_s):
    """Text with its one transient card refined, or None when it holds no card."""
    lines = text.splitlines()
    places = [number for number, line in enumerate(lines) if TRAN.match(line)]
    if not places:
        return None
    if len(places) > 1:
        raise ConvergeError("more than one transient card")
    lines[places[0]] = refine_tran(lines[places[0]], max_step_s)
    return "\n".join(lines) + "\n"


def refine_deck(root, deck, max_step_s, out):
    """Copy the deck, or the generated file it includes that holds the transient card, with the
    card refined; returns the path of the deck copy, relative to root."""
    text = (root / deck).read_text()
    refined = refine_file(text, max_step_s)
    if refined is None:
        found = []
        for line in text.splitlines():
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include":
                included = root / words[1]
                inner = refine_file(included.read_text(), max_step_s)
                if inner is not None:
                    copy = out / "stim" / included.name
                    copy.parent.mkdir(parents=True, exist_ok=True)
                    copy.write_text(inner)
                    found.append((line, f".include {copy.relative_to(root)}"))
        if len(found) != 1:
            raise ConvergeError(f"{deck}: {len(found)} transient cards in the deck and its includes")
        refined = text.replace(found[0][0], found[0][1])
    copy = out / "benches" / pathlib.Path(deck).name
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(refined)
    return copy.relative_to(root)


def variant_config(text, decks):
    """The configuration with gear integration and each named bench on its refined deck."""
    lines = text.splitlines()
    section = None
    bench = None
    seen_options = False
    out = []
    for line in lines:
        stripped = line.strip()
        if stripped.startswith("["):
            if section == "[spice]" and not seen_options:
                out.append('options = "method=gear"')
                seen_options = True
            section = stripped
            bench = None
        elif section == "[[bench]]" and stripped.startswith("name"):
            bench = stripped.split("=", 1)[1].strip().strip('"')
        elif section == "[spice]" and stripped.startswith("options"):
            value = stripped.split("=", 1)[1].strip().strip('"')
            kept = [word for word in value.split() if not word.lower().startswith("method")]
            line = f'options = "{" ".join(kept + ["method=gear"])}"'
            seen_options = True
        elif bench in decks and stripped.startswith("deck"):
            line = f'deck = "{decks[bench]}"'
        elif bench in decks and stripped.startswith("minutes"):
            minutes = int(stripped.split("=", 1)[1].split("#")[0])
            line = f"minutes = {minutes * MINUTES_FACTOR}"
        out.append(line)
    if not seen_options:
        raise ConvergeError("the configuration has no [spice] section")
    missing = set(decks) - {line.split('"')[1] for line in lines if line.strip().startswith("name")}
    if missing:
        raise ConvergeError(f"no bench named {', '.join(sorted(missing))}")
    header = ["# Generated by tools/converge.py from signoff/sigtag.toml: gear integration and finer",
              "# time steps for the time-step convergence runs; never part of sign-off."]
    return "\n".join(header + out) + "\n"


def write_variant(root, out):
    config = (root / CONFIG).read_text()
    decks = {}
    for bench in tomllib.loads(config).get("bench", []):
        if bench.get("name") in FINE_STEP_S and "deck" in bench:
            decks[bench["name"]] = refine_deck(root, bench["deck"], FINE_STEP_S[bench["name"]], out)
    if set(decks) != set(FINE_STEP_S):
        raise ConvergeError(f"benches not found in {CONFIG}: {sorted(set(FINE_STEP_S) - set(decks))}")
    (out / "sigtag.toml").write_text(variant_config(config, decks))


def figures(folder, bench):
    """Every 'name = number' line that the bench's runs printed in a signoff sim folder."""
    found = {}
    logs = sorted(pathlib.Path(folder).glob(f"spec/{bench}/*/*.log"))
    if not logs:
        raise ConvergeError(f"{folder}: no run of {bench}")
    for log in logs:
        for line in log.read_text().splitlines():
            match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*", line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def compare(ci_folder, fine_folder, names):
    rows = []
    worst = 0.0
    for name in names:
        bench, figure = name.split(".", 1)
        values = []
        for folder in (ci_folder, fine_folder):
            found = figures(folder, bench)
            if figure not in found:
                raise ConvergeError(f"{folder}: {bench} printed no {figure}")
            values.append(found[figure])
        difference = values[1] - values[0]
        worst = max(worst, abs(difference))
        verdict = "within" if abs(difference) <= TOLERANCE_NS + 1e-12 else "over"
        rows.append(f"| {name} | {values[0]:.3f} | {values[1]:.3f} | {difference * 1e3:+.1f} | "
                    f"{verdict} {TOLERANCE_NS * 1e3:.0f} ps |")
    return rows, worst <= TOLERANCE_NS + 1e-12


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    variant = commands.add_parser("variant", help="write the refined configuration and decks")
    variant.add_argument("--out", required=True, help="folder under build/")
    variant.add_argument("--root", default=".", help="project root")
    check = commands.add_parser("compare", help="compare figures in ns of two signoff sim folders")
    check.add_argument("ci", help="signoff sim folder of the sign-off settings")
    check.add_argument("fine", help="signoff sim folder of the refined settings")
    check.add_argument("figures", nargs="+", help="BENCH.FIGURE, in ns")
    args = parser.parse_args(argv)
    try:
        if args.command == "variant":
            root = pathlib.Path(args.root).resolve()
            out = (root / args.out).resolve()
            out.mkdir(parents=True, exist_ok=True)
            write_variant(root, out)
            return 0
        rows, agreed = compare(args.ci, args.fine, args.figures)
    except (OSError, ValueError, ConvergeError) as error:
        print(f"converge: {error}", file=sys.stderr)
        return 1
    print("| Figure | Sign-off settings (ns) | Gear, finer step (ns) | Difference (ps) | |")
    print("|---|---|---|---|---|")
    print("\n".join(rows))
    return 0 if agreed else 1


if __name__ == "__main__":
    sys.exit(main())
