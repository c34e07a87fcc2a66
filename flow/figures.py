"""Figures of the controller's flow run, read from the route checks and the slack logs of each corner."""
import math
import re
import sys
from pathlib import Path

CHECK_NAMES = ("route_drc_violations", "antenna_violations", "unrouted_nets", "open_nets")


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text()


def violations(text):
    """Sum of the route checks' counts, each of which must appear exactly once."""
    counts = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in CHECK_NAMES:
            raise ReportError(f"unexpected line in route checks: {line!r}")
        name, value = match.groups()
        if name in counts:
            raise ReportError(f"{name} given twice")
        if not re.fullmatch(r"\d+", value):
            raise ReportError(f"{name} is not a count: {value!r}")
        counts[name] = int(value)
    missing = [name for name in CHECK_NAMES if name not in counts]
    if missing:
        raise ReportError(f"route checks lack {', '.join(missing)}")
    return sum(counts.values())


def worst_slacks(text):
    """Setup and hold slack in ns from OpenSTA's report_worst_slack -max and -min."""
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"expected one 'worst slack {kind}' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"worst slack {kind} is not a number: {found[0]!r}") from None
        # OpenSTA gives INF, or a huge number, where no path is constrained.
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ReportError(f"worst slack {kind} has no constrained path: {found[0]!r}")
        slacks[kind] = value
    return slacks["max"], slacks["min"]


def main(argv):
    if len(argv) < 4 or len(argv) % 2 != 0:
        print("usage: figures.py ROUTE_CHECKS CORNER SLACK_LOG [CORNER SLACK_LOG ...]", file=sys.stderr)
        return 2
    try:
        count = violations(read_text(argv[1]))
        corners = {}
        for corner, log in zip(argv[2::2], argv[3::2]):
            corners[corner] = worst_slacks(read_text(log))
    except ReportError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1

    print(f"violations = {count}")
    print(f"setup_slack_ns = {min(setup for setup, _ in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in corners.values()):.4f}")
    for corner, (setup, hold) in corners.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
