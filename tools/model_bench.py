#!/usr/bin/env python3
"""Model bench: characterise the blocks at this corner, run the model on the search and energy
cases, and at tt compare its search delay with the extracted transistor search path.

signoff runs it once per corner in SIGNOFF_DIR, which holds header.spice (models and corner) and
cells.spice (the bench's cells). Every figure goes to standard output as "name = number".
"""

import os
import pathlib
import re
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from model_cases import CaseError, events, model_parameters, read_figures  # noqa: E402
from stimulus import Scenario, ScenarioError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL_SOURCES = ("rtl/sigtag_model_pkg.sv", "rtl/sigtag_model.sv", "benches/model/sigtag_model_tb.sv")
SEARCH_CASES = ROOT / "tests" / "cases" / "search.txt"
PATH_CASES = ROOT / "tests" / "cases" / "model_path.txt"
ENERGY_CASES = ROOT / "tests" / "cases" / "energy.txt"
ENERGY_STIMULUS = ROOT / "build" / "stim" / "energy.inc"
WINDOW_LINE = re.compile(r"^\.csparam (window_start|window_stop|lookups)=([0-9.eE+-]+)$", re.M)
LOOKUP_LINE = re.compile(r"^lookup (\d+) delay_ns (-?[0-9.]+)$", re.M)
PATH_LINE = re.compile(r"^path_lookup(\d+)_ns = ([0-9.eE+-]+)$", re.M)
PARAMETER_UNITS = ("_ns", "_pj", "_na")
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.M)


class BenchError(Exception):
    pass


def run_deck(name, folder):
    """Run benches/model/NAME.sp in the run folder and return its figures."""
    text = (DECKS / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text()
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name}.sp (exit {result.returncode}); see {name}.log")
    # a measure that misses is reported by ngspice as an error and judged by the deck itself
    if re.search(r"^\s*Error(?!: measure )", output, re.M):
        raise BenchError(f"ngspice reported an error in {name}.sp; see {name}.log")
    figures = read_figures(output)
    if "measure_failures" not in figures:
        raise BenchError(f"{name}.sp printed no measure_failures")
    if figures.pop("measure_failures") != 0:
        raise BenchError(f"{name}.sp had failed measures; see {name}.log")
    return figures


def run_model(folder, plusargs):
    """Run the compiled model bench with these plusargs and return its output."""
    result = subprocess.run(["vvp", "-n", "model.vvp", *plusargs], cwd=folder, capture_output=True,
                            text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "$finish called" not in output:
        raise BenchError(f"the model bench failed:\n{output[-2000:]}")
    if "VVP ERROR" in output or "sigtag_model:" in output:
        raise BenchError(f"the model reported an error:\n{output[-2000:]}")
    return output


def lookup_delays(output):
    """{lookup number: delay in ns}, for the lookups whose register inputs moved."""
    return {int(number): float(delay) for number, delay in LOOKUP_LINE.findall(output)
            if float(delay) >= 0}


def delay_error_pct(model, transistors):
    """Error of the model's worst search delay against the transistors' worst, over the lookups
    that both timed, in percent of the transistors."""
    common = sorted(set(model) & set(transistors))
    if not common:
        raise BenchError("the model and the transistor path timed no lookup in common")
    if set(model) != set(transistors):
        raise BenchError(f"lookups timed by only one side: model {sorted(model)}, "
                         f"transistors {sorted(transistors)}")
    worst_model = max(model[number] for number in common)
    worst_transistors = max(transistors[number] for number in common)
    if worst_transistors <= 0:
        raise BenchError("the transistor path delay is not positive")
    return worst_model, worst_transistors, abs(worst_model - worst_transistors) / worst_transistors * 100


def write_events(scenario_path, out):
    try:
        scenario = Scenario(scenario_path.read_text())
    except (OSError, ScenarioError) as error:
        raise BenchError(f"{scenario_path}: {error}") from None
    out.write_text(events(scenario))
    return scenario


def main():
    started = time.time()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not folder.is_dir() or not corner:
        raise BenchError("SIGNOFF_DIR and SIGNOFF_CORNER must be set (run through signoff)")
    for name in ("header.spice", "cells.spice"):
        if not (folder / name).is_file():
            raise BenchError(f"{folder / name} is missing")

    # block characterisation
    figures = {}
    decks = ["timing"] + (["path"] if corner == "tt" else [])
    for deck in decks:
        found = run_deck(deck, folder)
        record = ELAPSED.search((folder / f"rusage_{deck}.txt").read_text()
                                if (folder / f"rusage_{deck}.txt").is_file() else "")
        if not record:
            raise BenchError(f"{deck}.sp left no rusage_{deck}.txt")
        print(f"{deck}_cpu_s = {float(record.group(1)):.1f}")
        clash = set(found) & set(figures)
        if clash:
            raise BenchError(f"{deck}.sp repeats {sorted(clash)}")
        figures.update(found)
    figures["vdd"] = float(os.environ["SIGNOFF_VDD"])
    try:
        (folder / "params.txt").write_text(model_parameters(figures))
    except CaseError as error:
        raise BenchError(str(error)) from None
    # the block parameters; the decks' own measure lines are left in their logs
    for name, value in sorted(figures.items()):
        if name.endswith(PARAMETER_UNITS) and not name.startswith("path_"):
            print(f"{name} = {value:g}")

    # the model
    compile_log = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"),
                                  *(str(ROOT / source) for source in MODEL_SOURCES)],
                                 capture_output=True, text=True)
    if compile_log.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compile_log.stdout}{compile_log.stderr}")
    params = f"+sigtag_params={folder / 'params.txt'}"

    write_events(SEARCH_CASES, folder / "search.events")
    search = run_model(folder, [params, f"+events={folder / 'search.events'}"])
    (folder / "model_search.log").write_text(search)
    search_figures = read_figures(search)
    for name in ("lookup_failures", "unknown_lookups", "pin_violations", "setup_violations",
                 "write_violations"):
        if search_figures.get(name) != 0:
            raise BenchError(f"the model's search run gave {name} = {search_figures.get(name)}")
    print(f"search_delay_ns = {search_figures['search_delay_ns']:.4f}")

    # energy over the transistor bench's own window and lookups, read from its stimulus
    window = dict(WINDOW_LINE.findall(ENERGY_STIMULUS.read_text())) if ENERGY_STIMULUS.is_file() else {}
    if set(window) != {"window_start", "window_stop", "lookups"}:
        raise BenchError(f"{ENERGY_STIMULUS} gives no energy window (run make stimulus)")
    write_events(ENERGY_CASES, folder / "energy.events")
    energy = run_model(folder, [params, f"+events={folder / 'energy.events'}",
                                f"+energy_from_ns={float(window['window_start']) * 1e9:.3f}",
                                f"+energy_to_ns={float(window['window_stop']) * 1e9:.3f}"])
    (folder / "model_energy.log").write_text(energy)
    energy_figures = read_figures(energy)
    for name in ("lookup_failures", "unknown_lookups"):
        if energy_figures.get(name) != 0:
            raise BenchError(f"the model's energy run gave {name} = {energy_figures.get(name)}")
    for name in ("energy_window_pj", "leakage_na", "array_leakage_na"):
        if name not in energy_figures:
            raise BenchError(f"the model's energy run printed no {name}")
    print(f"energy_per_lookup_pj = {energy_figures['energy_window_pj'] / float(window['lookups']):.4f}")
    print(f"leakage_na = {energy_figures['leakage_na']:.3f}")
    print(f"array_leakage_na = {energy_figures['array_leakage_na']:.3f}")

    # agreement with the extracted transistor search path
    if corner == "tt":
        transistors = {int(number): float(value) for number, value in
                       PATH_LINE.findall((folder / "path.log").read_text())}
        write_events(PATH_CASES, folder / "path.events")
        path = run_model(folder, [params, f"+events={folder / 'path.events'}"])
        (folder / "model_path.log").write_text(path)
        if read_figures(path).get("lookup_failures") != 0:
            raise BenchError("the model's path run failed a lookup")
        model = lookup_delays(path)
        for number in sorted(model):
            print(f"path_lookup{number}: model {model[number]:.4f} ns, transistors "
                  f"{transistors.get(number, float('nan')):.4f} ns")
        worst_model, worst_transistors, error = delay_error_pct(model, transistors)
        print(f"path_model_ns = {worst_model:.4f}")
        print(f"path_transistor_ns = {worst_transistors:.4f}")
        print(f"delay_error_pct = {error:.2f}")

    # run time, in the form the decks' records take
    # (the decks and the model run one after the other on one thread, so the wall time serves)
    (folder / "rusage.txt").write_text(f"Total elapsed time (seconds) = {time.time() - started:.3f}\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
