import argparse
import math
import re
import sys
from pathlib import Path

SLACK_LINE = re.compile(r"^(worst_setup_slack_ns|worst_hold_slack_ns)\s+(\S+)\s*$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type:")
UNCONSTRAINED_NS = 1e6    # OpenSTA gives about 1e39 ns where no path is constrained


class ReportError(ValueError):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text(errors="replace")


def read_slacks(path):
    """Worst setup and hold slack of one corner's timing log, in ns."""
    text = read_text(path)
    if not text.strip():
        raise ReportError(f"{path}: empty timing log")
    for line in text.splitlines():
        if line.startswith(("[ERROR", "Error")):
            raise ReportError(f"{path}: the timer stopped: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line)
        if not match:
            continue
        name, field = match.groups()
        if name in found:
            raise ReportError(f"{path}: {name} given twice")
        try:
            value = float(field)
        except ValueError:
            raise ReportError(f"{path}: unreadable {name} '{field}'") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise ReportError(f"{path}: {name} is {field}, so no path was timed")
        found[name] = value
    missing = {"worst_setup_slack_ns", "worst_hold_slack_ns"} - set(found)
    if missing:
        raise ReportError(f"{path}: no {' or '.join(sorted(missing))}")
    return found["worst_setup_slack_ns"], found["worst_hold_slack_ns"]


def count_violations(drc_path, log_path):
    """Violations left by the detailed router, from its report, checked against its log."""
    log = read_text(log_path)
    lines = log.splitlines()
    if ROUTE_DONE not in (line.strip() for line in lines):
        raise ReportError(f"{log_path}: detailed routing did not complete")
    counts = [int(match.group(1)) for match in map(ROUTE_COUNT.match, lines) if match]
    if not counts:
        raise ReportError(f"{log_path}: no violation count")

    # The router leaves its report empty when nothing is left, so an empty one is only read as
    # clean where the log agrees.
    report = read_text(drc_path)
    entries = sum(1 for line in report.splitlines() if DRC_ENTRY.match(line))
    if report.strip() and not entries:
        raise ReportError(f"{drc_path}: no violation entries in a report that is not empty")
    if entries != counts[-1]:
        raise ReportError(f"{drc_path}: {entries} violations against {counts[-1]} in {log_path}")
    return entries


def corner_log(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"'{text}' is not CORNER=PATH")
    return corner, path


def summarise(timing, drc_path, log_path):
    if not timing:
        raise ReportError("no corner timed")
    corners = [corner for corner, _ in timing]
    if len(set(corners)) != len(corners):
        raise ReportError(f"a corner is named twice in {corners}")
    slacks = {corner: read_slacks(path) for corner, path in timing}
    violations = count_violations(drc_path, log_path)
    setup = min(setup for setup, _ in slacks.values())
    hold = min(hold for _, hold in slacks.values())
    return slacks, setup, hold, violations


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ishkar_watt.flow_report")
    parser.add_argument("--drc", required=True, help="detailed router's violation report")
    parser.add_argument("--route-log", required=True, help="detailed router's log")
    parser.add_argument("--timing", nargs="+", type=corner_log, required=True, metavar="CORNER=LOG")
    args = parser.parse_args(argv)
    try:
        slacks, setup, hold, violations = summarise(args.timing, args.drc, args.route_log)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"{corner}: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
