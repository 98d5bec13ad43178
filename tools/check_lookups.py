#!/usr/bin/env python3
"""Count the lookups whose registered hit, hit_index and multi_hit all came out right.

Reads the expected file from tools/stimulus.py and the output waveforms that the bench wrote with
wrdata (single time scale, vector names on the first line). Each output is sampled at the expected
file's time; a level above 90% of vdd reads 1, one below 10% reads 0, and anything between is wrong.
Prints correct_searches = N, and writes one line a lookup to lookups.txt beside the waveforms.
"""

import argparse
import os
import pathlib
import sys

from expected import ExpectedError, read_expected
from waves import WaveError, read_waves, value_at

OUTPUTS = ("hit", "hit_index3", "hit_index2", "hit_index1", "hit_index0", "multi_hit")


def logic(value, vdd):
    if value >= 0.9 * vdd:
        return 1
    if value <= 0.1 * vdd:
        return 0
    return None


def check(lookups, columns, vdd):
    correct = 0
    report = []
    for number, lookup in enumerate(lookups, 1):
        time_s = lookup["sample_ns"] * 1e-9
        levels = {name: logic(value_at(columns, name, time_s), vdd) for name in OUTPUTS}
        index_bits = [levels[f"hit_index{bit}"] for bit in (3, 2, 1, 0)]
        if None in levels.values():
            got = "an output between the rails"
            right = False
        else:
            index = sum(bit << shift for bit, shift in zip(index_bits, (3, 2, 1, 0)))
            got = f"hit={levels['hit']} index={index} multi_hit={levels['multi_hit']}"
            right = (levels["hit"], index, levels["multi_hit"]) == (
                lookup["hit"], lookup["index"], lookup["multi"])
        correct += right
        expected = f"hit={lookup['hit']} index={lookup['index']} multi_hit={lookup['multi']}"
        report.append(f"{number:2d} key {lookup['key']} scenario line {lookup['line']} at "
                      f"{lookup['sample_ns']:.1f} ns: expected {expected}, got {got}"
                      f"{'' if right else '  WRONG'}")
    return correct, report


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("expected", help="NAME.expect from tools/stimulus.py")
    parser.add_argument("--waves", help="wrdata file (default: $SIGNOFF_DIR/outputs.txt)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    waves = pathlib.Path(args.waves or os.path.join(folder, "outputs.txt"))
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        lookups = read_expected(args.expected)
        columns = read_waves(waves, OUTPUTS)
        correct, report = check(lookups, columns, vdd)
    except KeyError:
        sys.exit("check_lookups: no supply given (--vdd or SIGNOFF_VDD)")
    except (OSError, ValueError, ExpectedError, WaveError) as error:
        sys.exit(f"check_lookups: {error}")
    (waves.parent / "lookups.txt").write_text("\n".join(report) + "\n")
    print(f"correct_searches = {correct}")


if __name__ == "__main__":
    main()
