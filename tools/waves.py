"""Reading ngspice wrdata files and finding threshold crossings in them."""

import bisect
import pathlib


class WaveError(Exception):
    pass


def column_name(word):
    word = word.lower()
    if word.startswith("v(") and word.endswith(")"):
        word = word[2:-1]
    return word.split(".")[-1]


def read_waves(path, required=()):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by node name."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines:
        raise WaveError(f"{path}: empty")
    names = [column_name(word) for word in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveError(f"{path}: the first line must name the columns, time first")
    # wrdata's 'all' writes the time scale again as a vector; that copy is checked and dropped
    repeated_time = [place for place, name in enumerate(names) if name == "time" and place > 0]
    if len(repeated_time) > 1:
        raise WaveError(f"{path}: a column name appears twice")
    kept = [place for place in range(len(names)) if place not in repeated_time]
    if len({names[place] for place in kept}) != len(kept):
        raise WaveError(f"{path}: a column name appears twice")
    missing = [name for name in required if name not in names]
    if missing:
        raise WaveError(f"{path}: no column for {', '.join(missing)}")
    columns = {names[place]: [] for place in kept}
    for line_number, raw in enumerate(lines[1:], 2):
        words = raw.split()
        if len(words) != len(names):
            raise WaveError(f"{path}:{line_number}: {len(words)} fields for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}:{line_number}: unreadable line") from None
        if any(values[place] != values[0] for place in repeated_time):
            raise WaveError(f"{path}:{line_number}: the repeated time column differs from the first")
        for place in kept:
            columns[names[place]].append(values[place])
    times = columns["time"]
    if len(times) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise WaveError(f"{path}: time does not increase")
    return columns


def value_at(columns, name, time_s):
    times = columns["time"]
    if not times[0] <= time_s <= times[-1]:
        raise WaveError(f"time {time_s * 1e9:.3f} ns lies outside the simulated "
                        f"{times[0] * 1e9:.3f} to {times[-1] * 1e9:.3f} ns")
    values = columns[name]
    right = bisect.bisect_left(times, time_s)
    if times[right] == time_s or right == 0:
        return values[right]
    left = right - 1
    share = (time_s - times[left]) / (times[right] - times[left])
    return values[left] + share * (values[right] - values[left])


def crossings(columns, name, level, start_s, stop_s):
    """Times at which the node passes level between start_s and stop_s, each with its direction
    (+1 rising, -1 falling), interpolated between time points."""
    times = columns["time"]
    values = columns[name]
    found = []
    first = max(bisect.bisect_left(times, start_s), 1)
    for index in range(first, len(times)):
        if times[index] > stop_s:
            break
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            time = times[index - 1] + share * (times[index] - times[index - 1])
            if start_s <= time <= stop_s:
                found.append((time, 1 if after >= 0 else -1))
    return found


def read_passes(path):
    """Runs of a deck that writes one wave file and one strike file a run, from a list with one
    line a run: wave file, strike file, then the columns that the wave file must hold."""
    runs = []
    seen = set()
    for line_number, raw in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = raw.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) < 3:
            raise WaveError(f"{path}:{line_number}: expected 'waves strikes column ...'")
        repeated = seen.intersection(words)
        if repeated or len(set(words)) != len(words):
            raise WaveError(f"{path}:{line_number}: a file or column is named twice")
        seen.update(words)
        runs.append((words[0], words[1], words[2:]))
    if not runs:
        raise WaveError(f"{path}: no run")
    return runs
