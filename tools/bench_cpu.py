#!/usr/bin/env python3
"""Run time of each bench of a signoff run, from the rusage.txt that each deck writes.

Every deck ends its control section with `rusage all > rusage.txt` in its run folder
(build/signoff/CONFIG/spec/BENCH/RUN/). ngspice's total elapsed time of a run is taken as its CPU
time, since each run has one thread and a core of its own. A run folder without that file, or
with a file that names no time, is listed as unrecorded, never counted as zero. The peak is the
largest "Maximum ngspice program size" of the bench's runs; the resident size seen with ps runs
about 1 GB above it for a whole-macro deck.
"""

import argparse
import pathlib
import re
import sys

CPU_LINE = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.M)
POINTS_LINE = re.compile(r"^Transient timepoints = ([0-9]+)", re.M)
SIZE_LINE = re.compile(r"^Maximum ngspice program size = ([0-9.]+) MB", re.M)


def bench_times(spec_folder):
    """{bench: (runs, cpu seconds, points, peak program size in MB or None, [unrecorded run folders])}."""
    spec_folder = pathlib.Path(spec_folder)
    if not spec_folder.is_dir():
        raise FileNotFoundError(f"{spec_folder}: no such folder")
    results = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        cpu = 0.0
        points = 0
        peak = None
        unrecorded = []
        for run in runs:
            record = run / "rusage.txt"
            text = record.read_text() if record.is_file() else ""
            match = CPU_LINE.search(text)
            if not match:
                unrecorded.append(run.name)
                continue
            cpu += float(match.group(1))
            found = POINTS_LINE.search(text)
            points += int(found.group(1)) if found else 0
            size = SIZE_LINE.search(text)
            if size:
                peak = max(peak or 0.0, float(size.group(1)))
        results[bench.name] = (len(runs), cpu, points, peak, unrecorded)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", nargs="+", help="spec folders of signoff runs")
    args = parser.parse_args(argv)
    total = 0.0
    missing = 0
    print(f"{'bench':<16} {'runs':>5} {'CPU s':>9} {'points':>9} {'peak MB':>9}")
    for folder in args.spec:
        try:
            results = bench_times(folder)
        except FileNotFoundError as error:
            print(f"bench_cpu: {error}", file=sys.stderr)
            return 1
        for bench, (runs, cpu, points, peak, unrecorded) in results.items():
            note = f"  unrecorded: {', '.join(unrecorded)}" if unrecorded else ""
            size = f"{peak:.0f}" if peak is not None else "-"
            print(f"{bench:<16} {runs:>5} {cpu:>9.1f} {points:>9} {size:>9}{note}")
            total += cpu
            missing += len(unrecorded)
    print(f"{'all benches':<16} {'':>5} {total:>9.1f}")
    if missing:
        print(f"{missing} run(s) left no CPU record and are not in the sum")
    return 0


if __name__ == "__main__":
    sys.exit(main())
