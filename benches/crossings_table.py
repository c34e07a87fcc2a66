#!/usr/bin/env python3
"""Gathers the runs of `make crossings` into doc/crossings.md."""

import argparse
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
RUNS = "build/crossings"
DOC = "doc/crossings.md"

# each block's shortest bench, in the order of the document
BENCHES = {
    "startup": ("Bias and core start-up",
                "This is the bias block's bench. It times the bias and the core after VDD ramps of 1 us and 1 ms "
                "and after EN rises, and the core after RANGE falls."),
    "op": ("Headroom of the signal path",
           "This bench covers the current follower, the voltage follower and the core. Its row takes the least "
           "Vds - Vdsat over both followers and the buffer, with Itune placed for range 1 and at 50 uA, and the "
           "worst device of each case is given beside it."),
    "core": ("Re(Zin) of the core",
             "This bench covers the followers and the core. It places Itune on each carrier with Cf on T, then "
             "reads Re(Zin) of the core with its C bank alone, at 1.25 MHz in range 0 and at 2.5 MHz in range 1."),
    "tune": ("f0 at the ends of the Itune span",
             "This bench covers the C bank and the whole filter, with f0 at Itune 5 uA and 50 uA in both ranges."),
    "ac": ("Q and gain at f0",
           "This bench covers the C bank and the whole filter, with Itune placed on each carrier. The placed "
           "Itune is shown beside the rows."),
    "buf_pm": ("Buffer phase margin",
               "The buffer loop is broken at the output and loaded with 200 ohm and 5 pF."),
}

# figures printed beside the judged ones
SHOWN = {
    "op": {"sat_margin_placed_mv": ("Itune placed", "placed"), "sat_margin_imax_mv": ("Itune 50 uA", "imax")},
    "core": {"itune_r0_ua": ("Itune r0, uA", None), "itune_r1_ua": ("Itune r1, uA", None)},
    "ac": {"itune_r0_ua": ("Itune r0, uA", None), "itune_r1_ua": ("Itune r1, uA", None)},
}

BLOCK_NAMES = {"xcf": "CF", "xvf": "VF", "xbuf": "buffer"}

ROW_MEASURED = re.compile(
    r"^row (?P<name>\w+), (?P<status>met|missed) on the (?P<netlist>[\w ]+?): "
    r"(?P<value>\S+)(?: (?P<unit>[^\s(]+))? \((?P<limit>[^)]*)\) at (?P<corner>\S+(?: \w+=\S+)*)$")
ROW_UNMEASURED = re.compile(r"^row (?P<name>\w+), not measured: (?P<reason>.*)$")
SIMULATED = re.compile(r"^Not a sign-off\. (?P<what>.+?); runs in ")
FIGURES = re.compile(r"^\w+ (?P<corner>\S+): (?P<figures>\w+=\S+(?:, \w+=\S+)*)$")
WORST_DEVICE = re.compile(r"^\* least margin, (?P<case>\w+): (?P<path>\S+(?: \([^)]*\))?)$")


@dataclass
class Row:
    name: str
    limit: str
    unit: str = ""


@dataclass
class Verdict:
    status: str
    value: float | None = None
    unit: str = ""
    limit: str = ""
    reason: str = ""


@dataclass
class Run:
    verdicts: dict = field(default_factory=dict)
    failure: str = ""
    shown: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)
    simulated: str = ""
    wall: float | None = None
    cpu: float | None = None


# configuration

def read_config(path, seen=None):
    """The file's own corners, and the rows and listed cells of the file and its includes in order."""
    seen = seen or set()
    path = Path(path)
    if path in seen:
        raise ValueError(f"{path} includes itself")
    seen.add(path)
    data = tomllib.loads(path.read_text())
    merged = {"own_corners": data.get("corner", []), "spec": [], "cells": []}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = read_config(ROOT / name, seen)
        merged["spec"] += included["spec"]
        merged["cells"] += included["cells"]
    merged["spec"] += data.get("spec", [])
    merged["cells"] += data.get("library", {}).get("cells", [])
    return merged


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def bench_rows(config, bench):
    """Rows judged on one bench at a single corner, without mismatch samples or conditions of their own."""
    return [Row(spec["name"], limit_text(spec), spec.get("unit", ""))
            for spec in config["spec"]
            if spec["figure"].split(".")[0] == bench and not spec.get("samples") and not spec.get("at")]


def own_condition_rows(config, bench):
    """Names of the bench's rows that set their own temperature or supply, which a crossing does not judge."""
    return {spec["name"] for spec in config["spec"]
            if spec["figure"].split(".")[0] == bench and spec.get("at") and not spec.get("samples")}


def crossings(config):
    return [corner["name"] for corner in config["own_corners"]]


# one run

def short_reason(text, crossing=""):
    text = re.sub(r"^\d+ of \d+ runs gave no value: ", "", text)
    if crossing:
        text = re.sub(rf"^at {re.escape(crossing)}, ", "", text)
    text = re.sub(r"; see \S+$", "", text)
    text = re.sub(r"(?:/[\w.+-]+)+/([\w.+-]+)", r"\1", text)
    return text.replace("|", "/").strip()


def read_number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if value == value and abs(value) != float("inf") else None


def read_log(run, log, crossing, skipped=frozenset()):
    for line in log.splitlines():
        line = line.strip()
        found = SIMULATED.match(line)
        if found:
            run.simulated = found["what"]
            continue
        found = FIGURES.match(line)
        if found and found["corner"] == crossing:
            for pair in found["figures"].split(", "):
                name, value = pair.split("=", 1)
                if read_number(value) is not None:
                    run.shown[name] = float(value)
            continue
        if not line.startswith("row "):
            continue
        found = ROW_MEASURED.match(line) or ROW_UNMEASURED.match(line)
        if found and found["name"] in skipped:
            continue
        found = ROW_MEASURED.match(line)
        if found:
            value = read_number(found["value"])
            if value is None or found["corner"] != crossing:
                run.failure = f"unreadable verdict: {line}"
                continue
            run.verdicts[found["name"]] = Verdict(found["status"].upper(), value, found["unit"] or "", found["limit"])
            continue
        found = ROW_UNMEASURED.match(line)
        if found:
            run.verdicts[found["name"]] = Verdict("FAILED", reason=short_reason(found["reason"], crossing))
            continue
        run.failure = f"unreadable verdict: {line}"


def read_devices(run, folder, crossing):
    for path in [*folder.glob(f"sim/spec/*/{crossing}/post.log"), *folder.glob(f"sim/spec/*/{crossing}/command.log")]:
        for line in path.read_text(errors="replace").splitlines():
            found = WORST_DEVICE.match(line.strip())
            if found:
                run.devices[found["case"]] = device_name(found["path"])


def device_name(path):
    """'@n.xdut.xcore.xcf.xmp1c.nsg13_hv_pmos[vsat]' reads 'XMP1C (CF)'; an extracted finger keeps its nets."""
    if " (" in path:
        return path.removeprefix("xdut.")
    parts = path.lstrip("@").split(".")
    if len(parts) < 3:
        return path
    block, device = parts[-3], parts[-2]
    return f"{device.upper()} ({BLOCK_NAMES.get(block, block)})"


def read_times(run, folder):
    """Wall, user and system seconds from the last line that /usr/bin/time wrote."""
    path = folder / "time"
    lines = path.read_text().split("\n") if path.is_file() else []
    lines = [line for line in lines if line.strip()]
    numbers = [read_number(word) for word in lines[-1].split()] if lines else []
    if len(numbers) == 3 and None not in numbers:
        run.wall, run.cpu = numbers[0], numbers[1] + numbers[2]


def read_run(folder, rows, crossing, skipped=frozenset()):
    """Verdicts of one (bench, crossing) run; every row without a verdict reads FAILED."""
    folder = Path(folder)
    run = Run()
    read_times(run, folder)
    log = folder / "signoff.log"
    if not log.is_file():
        run.failure = "no signoff log"
    else:
        read_log(run, log.read_text(errors="replace"), crossing, skipped)
        read_devices(run, folder, crossing)

    exit_file = folder / "exit"
    code = read_number(exit_file.read_text().strip()) if exit_file.is_file() else None
    if not run.failure:
        if code is None:
            run.failure = "no exit status, so the run did not finish"
        elif code != 0 and all(verdict.status == "MET" for verdict in run.verdicts.values()):
            last = [line for line in log.read_text(errors="replace").splitlines() if line.strip()][-1:]
            run.failure = short_reason(f"signoff exited with {code:g}" + (f": {last[0]}" if last else ""))

    for row in rows:
        verdict = run.verdicts.get(row.name)
        if run.failure or verdict is None:
            run.verdicts[row.name] = Verdict("FAILED", reason=run.failure or "no verdict in the log")
    return run


# document

def figure(value):
    return f"{value:.4g}"


def cell(verdict):
    if verdict.status == "FAILED":
        return "FAILED"
    return f"{figure(verdict.value)} {verdict.status}"


def header(row):
    return f"{row.name}, {row.unit} ({row.limit})" if row.unit else f"{row.name} ({row.limit})"


def bench_table(bench, rows, names, runs):
    shown = SHOWN.get(bench, {})
    columns = ["crossing"] + [header(row) for row in rows] + [label for label, _ in shown.values()] + ["note"]
    lines = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for crossing in names:
        run = runs[crossing]
        cells = [crossing] + [cell(run.verdicts[row.name]) for row in rows]
        for name, (_, case) in shown.items():
            text = figure(run.shown[name]) if name in run.shown else "not printed"
            if case and case in run.devices:
                text += f", {run.devices[case]}"
            cells.append(text)
        reasons = sorted({verdict.reason for verdict in run.verdicts.values() if verdict.reason})
        cells.append("; ".join(reasons))
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def misses(bench, rows, names, runs):
    found = []
    for crossing in names:
        run = runs[crossing]
        for row in rows:
            verdict = run.verdicts[row.name]
            if verdict.status == "MISSED":
                unit = f" {verdict.unit}" if verdict.unit else ""
                text = f"{crossing}, {bench}: {row.name} {figure(verdict.value)}{unit} missed ({verdict.limit})"
                found.append(text + worst_device(bench, run))
            elif verdict.status == "FAILED":
                found.append(f"{crossing}, {bench}: {row.name} FAILED ({verdict.reason})")
    return found


def worst_device(bench, run):
    """The device that sets the op figure, from the case with the smaller margin."""
    cases = [(run.shown[name], label, case) for name, (label, case) in SHOWN.get(bench, {}).items()
             if case in run.devices and name in run.shown]
    if not cases:
        return ""
    _, label, case = min(cases)
    return f", {run.devices[case]} with {label}"


def simulated_text(results, cells=()):
    blocks, others = set(), set()
    for runs in results.values():
        for run in runs.values():
            if run.simulated.startswith("Schematic of "):
                blocks.update(name.strip() for name in run.simulated[len("Schematic of "):].split(","))
            elif run.simulated:
                others.add(run.simulated)
    text = []
    if blocks:
        text.append("the schematic of " + ", ".join(sorted(blocks)))
    text += sorted(others)
    if not text:
        return "No run reported what it simulated."
    drawn = sorted(set(cells) - blocks) if blocks else []
    tail = f", and the extracted layout of {', '.join(drawn)}" if drawn else ""
    return "As signoff reports it, the runs simulated " + "; ".join(text) + tail + "."


def render(config, results, commit):
    names = crossings(config)
    corners = {corner["name"]: corner for corner in config["own_corners"]}
    lines = [
        "This file is written by benches/crossings_table.py from the runs of `make crossings`.",
        "",
        "# Crossings of the operating range",
        "",
        "The four sign-off corners do not cover every crossing that the operating range allows (2.7 to 3.6 V,",
        "-40 to 125 C, process tt, ss, ff, sf and fs, passives typ, bcs and wcs). We run the shortest bench of",
        "each block once at each crossing below, outside CI, and every figure is judged against the limit of",
        "its row in the sign-off configuration. MET and MISSED are signoff's own verdicts from",
        "`signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0`. A run that crashed or gave",
        "no figure reads FAILED with its reason.",
        "",
        *textwrap.wrap(f"The runs were made at commit {commit}. {simulated_text(results, config['cells'])}", 105),
        "",
        "| crossing | process | res, cap, hbt | VDD (V) | temp (C) |",
        "|---|---|---|---|---|",
    ]
    for name in names:
        corner = corners[name]
        passives = [corner.get(key, "typ") for key in ("res", "cap", "hbt")]
        passives = passives[0] if len(set(passives)) == 1 else ", ".join(passives)
        lines.append(f"| {name} | {corner['process']} | {passives} | {corner['vdd']:g} | {corner['temp']:g} |")

    found = []
    for bench in BENCHES:
        found += misses(bench, bench_rows(config, bench), names, results[bench])
    lines += ["", "## Misses and failures", ""]
    lines += [f"- {text}" for text in found] if found else ["Every figure met its row at every crossing."]

    for bench, (title, description) in BENCHES.items():
        rows = bench_rows(config, bench)
        lines += ["", f"## {title} ({bench})", "", *textwrap.wrap(description, 105), ""]
        lines += bench_table(bench, rows, names, results[bench])

    lines += ["", "## Run times", "",
              "Wall and CPU time of each run in seconds, for signoff, ngspice and the post step together. Three",
              "runs shared the machine at a time.",
              "",
              "| bench | " + " | ".join(names) + " |", "|" + "---|" * (len(names) + 1)]
    for bench in BENCHES:
        cells = []
        for name in names:
            run = results[bench][name]
            cells.append("not recorded" if run.wall is None else f"{run.wall:.1f} / {run.cpu:.1f}")
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n", found


def gather(config, runs_folder):
    names = crossings(config)
    return {bench: {name: read_run(Path(runs_folder) / bench / name, bench_rows(config, bench), name,
                                   own_condition_rows(config, bench))
                    for name in names}
            for bench in BENCHES}


def commit_text(runs_folder):
    """The commit that `make crossings` recorded before its runs (git describe --always --dirty)."""
    path = Path(runs_folder) / "commit"
    words = path.read_text().split() if path.is_file() else []
    if len(words) != 1:
        return "unknown, since the runs recorded none"
    commit = words[0]
    return f"{commit[:-len('-dirty')]} with uncommitted changes" if commit.endswith("-dirty") else commit


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pairs", action="store_true", help="print the bench and crossing of every run, and stop")
    parser.add_argument("--config", default=ROOT / CONFIG)
    parser.add_argument("--runs", default=ROOT / RUNS)
    parser.add_argument("--out", default=ROOT / DOC)
    arguments = parser.parse_args(argv)

    config = read_config(arguments.config)
    if arguments.pairs:
        for bench in BENCHES:
            for name in crossings(config):
                print(bench, name)
        return 0

    text, found = render(config, gather(config, arguments.runs), commit_text(arguments.runs))
    Path(arguments.out).write_text(text)
    print(f"{arguments.out}: {len(found)} missed or failed figures")
    for line in found:
        print(f"  {line}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
