#!/usr/bin/env python3
"""Writes the runs of `make lock-corners` and `make lock-cases` into the controller's document."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOCUMENT = ROOT / "doc" / "controller.md"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

# what each user sequence does, in the order of the table
CASES = {
    "lock_vddd_late": "VDDD rises 40 us after VDD, its reset released 1 us later; range 1",
    "lock_slow_ramp": "VDD ramps over 1 ms with EN rising with it; range 1",
    "lock_drops": "AUTO low from 60 to 80 us, EN low from 200 to 220 us; range 1",
    "lock_range_change": "lock in range 1, then RANGE falls at 200 us",
    "lock_start": "lock in range 1, then START pulsed at 200 us",
    "lock_dac_ends": "f0 at codes 0 and 63 in both ranges, against the carrier",
}

FIGURES = re.compile(r"^(\S+) (\S+): (.*)$")


class RecordError(Exception):
    pass


def figures_of(folder, bench, corner):
    """The figures that signoff printed for one bench at one corner, or the reason there are none."""
    log = folder / "signoff.log"
    if not log.is_file():
        return None, f"no log at {log}"
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURES.match(line)
        if match and match.group(1) == bench and match.group(2) == corner and "=" in match.group(3):
            pairs = [item.split("=", 1) for item in match.group(3).split(", ")]
            try:
                return {name: float(value) for name, value in pairs}, None
            except ValueError:
                return None, f"garbled figures: {line.strip()}"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    return None, lines[-1] if lines else "empty log"


def number(value, digits=2):
    return f"{value:+.{digits}f}" if value is not None else "-"


def corner_rows(runs):
    rows = ["| corner | range | code | lock error (%) | time to DONE (us) | FAIL |", "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for rng in (0, 1):
            bench = f"lock_r{rng}"
            found, reason = figures_of(runs / bench / corner, bench, corner)
            if found is None:
                rows.append(f"| {corner} | {rng} | FAILED: {reason} | | | |")
                continue
            error = found.get(f"lock_error_r{rng}_pct")
            code = found.get(f"code_r{rng}")
            rows.append(f"| {corner} | {rng} | {int(code) if code is not None else '-'} | {number(error)} | "
                        f"{found.get(f'lock_time_r{rng}_us', float('nan')):.1f} | {int(found.get(f'fail_r{rng}', 1))} |")
    return rows


def case_rows(runs):
    rows = ["| sequence | what happens | figures |", "|---|---|---|"]
    for bench, what in CASES.items():
        found, reason = figures_of(runs / bench / "tt", bench, "tt")
        if found is None:
            rows.append(f"| {bench} | {what} | FAILED: {reason} |")
            continue
        text = ", ".join(f"{name} {value:g}" for name, value in found.items())
        rows.append(f"| {bench} | {what} | {text} |")
    return rows


def replace_section(text, name, body):
    begin, end = f"<!-- {name} begin -->", f"<!-- {name} end -->"
    if begin not in text or end not in text:
        raise RecordError(f"the document has no {name} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n" + body + "\n" + end + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=("corners", "cases"))
    parser.add_argument("runs", type=Path)
    args = parser.parse_args(argv)
    try:
        commit_file = args.runs / "commit"
        commit = commit_file.read_text().strip() if commit_file.is_file() else "an unknown commit"
        if args.what == "corners":
            rows = corner_rows(args.runs)
            source = (f"Written by benches/lock_record.py from `make lock-corners` at commit {commit}: the lock bench "
                      "at each corner, whole filter with the drawn blocks extracted.")
        else:
            rows = case_rows(args.runs)
            source = (f"Written by benches/lock_record.py from `make lock-cases` at commit {commit}: each sequence "
                      "at tt, whole filter with the drawn blocks extracted.")
        body = source + "\n\n" + "\n".join(rows)
        DOCUMENT.write_text(replace_section(DOCUMENT.read_text(), f"lock-{args.what}", body))
    except (RecordError, OSError) as error:
        print(f"lock_record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
