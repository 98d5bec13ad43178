"""Slack and routing figures of the encoder's ORFS run, read from the flow's own reports."""

import argparse
import os
import re
import sys
import time
from pathlib import Path

STAGES = "{root}/{kind}/sky130hd/sigtag_encoder/base"
CORNERS = ("slow", "fast")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$", re.M)


class ReportError(Exception):
    pass


def sections(text):
    """Body of each section of an ORFS metrics report, by its title (stage word dropped)."""
    found = {}
    parts = re.split(r"^=+\n(\S+) (.+)\n-+\n", text, flags=re.M)
    for index in range(1, len(parts) - 2, 3):
        found[parts[index + 1].strip()] = parts[index + 2]
    return found


def setup_slack(report):
    body = sections(report).get("report_worst_slack")
    if body is None:
        raise ReportError("no report_worst_slack section")
    match = re.search(r"^worst slack max (-?\d+(?:\.\d+)?)\s*$", body, re.M)
    if not match:
        raise ReportError("report_worst_slack has no 'worst slack max' line")
    return float(match.group(1))


def hold_slack(report):
    body = sections(report).get("report_checks -path_delay min")
    if body is None:
        raise ReportError("no report_checks -path_delay min section")
    slacks = [float(value) for value in SLACK.findall(body)]
    if not slacks:
        raise ReportError("report_checks -path_delay min holds no slack")
    return min(slacks)


def timed_corners(log):
    """Corners whose Liberty the final report read."""
    return {corner for corner in CORNERS if re.search(rf"^read_liberty -corner {corner} ", log, re.M)}


def route_violations(log):
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise ReportError("detailed routing did not complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("detailed routing reported no violation count")
    return int(counts[-1])


def figures(root):
    """Each figure, or the reason it could not be read."""
    reports = Path(STAGES.format(root=root, kind="reports"))
    logs = Path(STAGES.format(root=root, kind="logs"))
    results = {}

    def read(path):
        if not path.is_file():
            raise ReportError(f"{path} is missing")
        return path.read_text(errors="replace")

    try:
        missing = set(CORNERS) - timed_corners(read(logs / "6_report.log"))
        if missing:
            raise ReportError(f"the final report did not time corner {', '.join(sorted(missing))}")
        report = read(reports / "6_finish.rpt")
        for name, parse in (("setup_slack_ns", setup_slack), ("hold_slack_ns", hold_slack)):
            try:
                results[name] = parse(report)
            except ReportError as error:
                results[name] = error
    except ReportError as error:
        results["setup_slack_ns"] = results["hold_slack_ns"] = error

    try:
        results["route_violations"] = route_violations(read(logs / "5_2_route.log"))
    except ReportError as error:
        results["route_violations"] = error
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("root", nargs="?", default="build/flow")
    args = parser.parse_args()

    start = time.process_time()
    status = 0
    for name, value in figures(args.root).items():
        if isinstance(value, ReportError):
            print(f"error: {name}: {value}", file=sys.stderr)
            status = 1
        elif isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:g}")

    # run time, in the form the decks' rusage records take
    if os.environ.get("SIGNOFF_DIR"):
        Path(os.environ["SIGNOFF_DIR"], "rusage.txt").write_text(
            f"Total elapsed time (seconds) = {time.process_time() - start:.3f}\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
