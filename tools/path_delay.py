#!/usr/bin/env python3
"""Search delay of the model's path deck: for each lookup, the key edge to the last move of the
register inputs plus the register setup, read by the rules of tools/search_delay.py.

Prints path_lookup{N}_ns for every lookup whose register inputs moved (N counts the search lines
of the scenario from 1), path_delay_ns (the worst), path_setup_ns and measure_failures.
"""

import argparse
import sys

from expected import ExpectedError, read_expected
from search_delay import (KEYS, REGISTER_INPUTS, DelayError, lookup_delays, read_sweep,
                          setup_time)
from waves import WaveError, read_waves


def path_figures(lookups, path_columns, flops, sweep_columns, vdd):
    setup = max(setup_time(flops, sweep_columns, vdd, "rise"),
                setup_time(flops, sweep_columns, vdd, "fall"))
    timed = [(number, settle + setup) for number, _, settle in
             lookup_delays(lookups, path_columns, vdd) if settle is not None]
    if not timed:
        raise DelayError("no lookup moved the register inputs")
    return setup, timed


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("expected", help="NAME.expect from tools/stimulus.py")
    parser.add_argument("sweep", help="setup_sweep.txt from tools/setup_sweep.py")
    parser.add_argument("path_waves", help="wrdata file of the path run")
    parser.add_argument("sweep_waves", help="wrdata file of the setup sweep run")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V")
    args = parser.parse_args()
    try:
        lookups = read_expected(args.expected)
        flops = read_sweep(args.sweep)
        path_columns = read_waves(args.path_waves, ("time",) + KEYS + REGISTER_INPUTS)
        sweep_columns = read_waves(args.sweep_waves, ("time",) + tuple(
            f"setup_{kind}_{flop['name']}" for flop in flops for kind in ("d", "q")))
        setup, timed = path_figures(lookups, path_columns, flops, sweep_columns, args.vdd)
    except (OSError, ValueError, DelayError, ExpectedError, WaveError) as error:
        print("measure_failures = 1")
        sys.exit(f"path_delay: {error}")
    for number, delay in timed:
        print(f"path_lookup{number}_ns = {delay * 1e9:.3f}")
    print(f"path_delay_ns = {max(delay for _, delay in timed) * 1e9:.3f}")
    print(f"path_setup_ns = {setup * 1e9:.3f}")
    print("measure_failures = 0")


if __name__ == "__main__":
    main()
