"""Reading the expected lookups that tools/stimulus.py writes."""

import pathlib


class ExpectedError(Exception):
    pass


def read_expected(path):
    lookups = []
    for line_number, raw in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 6:
            raise ExpectedError(f"{path}:{line_number}: expected 6 fields, found {len(words)}")
        try:
            sample = float(words[0])
            hit, index, multi = int(words[1]), int(words[2]), int(words[3])
        except ValueError:
            raise ExpectedError(f"{path}:{line_number}: unreadable line '{raw}'") from None
        if hit not in (0, 1) or multi not in (0, 1) or not 0 <= index < 16:
            raise ExpectedError(f"{path}:{line_number}: values out of range in '{raw}'")
        lookups.append({"sample_ns": sample, "hit": hit, "index": index, "multi": multi,
                        "key": words[4], "line": words[5]})
    if not lookups:
        raise ExpectedError(f"{path}: no lookups")
    return lookups
