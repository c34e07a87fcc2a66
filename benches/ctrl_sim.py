#!/usr/bin/env python3
"""ctrl_sim: the tuning-loop controller's testbench around the biquad model, one Icarus run per corner."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
TESTBENCH = ROOT / "rtl" / "ocobpf_tune_tb.sv"
CONTROLLER = ROOT / "rtl" / "ocobpf_tune.sv"
MODEL = ROOT / "model" / "ocobpf_biquad.sv"
PARAMS = ROOT / "model" / "params"

# The model's own time step. 1 ns keeps the sampled phase within 1 degree at 2.5 MHz.
STEP_NS = 1.0
JOBS = 3

SUMMARY = re.compile(
    r"ctrl_sim summary: corner=(\S+) checks=(\d+) failures=(\d+) unknown_outputs=(\d+)")


class BenchError(Exception):
    pass


def parse_log(text, corner):
    """Checks, failures and unknown outputs from one corner's simulation log."""
    lines = text.splitlines()
    if any(line.startswith("ctrl_sim timeout") for line in lines):
        raise BenchError(f"{corner}: the simulation ran into its time limit")

    summaries = [line.strip() for line in lines if line.startswith("ctrl_sim summary")]
    if len(summaries) != 1:
        raise BenchError(f"{corner}: {len(summaries)} summary lines, expected one")
    match = SUMMARY.fullmatch(summaries[0])
    if not match:
        raise BenchError(f"{corner}: garbled summary {summaries[0]!r}")
    name, checks, failures, unknowns = match.group(1), *map(int, match.group(2, 3, 4))
    if name != corner:
        raise BenchError(f"{corner}: the summary is for corner {name}")
    if checks == 0:
        raise BenchError(f"{corner}: the bench made no check")

    # every failed check and the first five unknown outputs print a line of their own
    failed_lines = sum(line.startswith("FAIL ") for line in lines)
    unknown_lines = sum(line.startswith("UNKNOWN ") for line in lines)
    if failed_lines != failures:
        raise BenchError(f"{corner}: {failed_lines} failure lines but the summary counts {failures}")
    if unknown_lines != min(unknowns, 5):
        raise BenchError(f"{corner}: {unknown_lines} unknown-output lines but the summary counts "
                         f"{unknowns}")
    return {"checks": checks, "failures": failures, "unknown_outputs": unknowns}


def combine(results):
    return {key: sum(result[key] for result in results)
            for key in ("checks", "failures", "unknown_outputs")}


def run_corner(index, corner, out, model, params, step_ns):
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / "tb.vvp"
    compile_command = [
        "iverilog", "-g2012", "-o", str(compiled), "-s", "ocobpf_tune_tb",
        f"-DPARAM_DIR={params}",
        f"-Pocobpf_tune_tb.CORNER={index}", f"-Pocobpf_tune_tb.STEP_NS={step_ns}",
        str(TESTBENCH), str(CONTROLLER), str(model),
    ]
    built = subprocess.run(compile_command, cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise BenchError(f"{corner}: iverilog failed:\n{built.stderr.strip()}")

    ran = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True, text=True)
    (folder / "sim.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{corner}: vvp exited with {ran.returncode}")
    return parse_log(ran.stdout, corner)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ctrl_sim")))
    parser.add_argument("--model", type=Path, default=MODEL)
    parser.add_argument("--params", type=Path, default=PARAMS)
    parser.add_argument("--step-ns", type=float, default=STEP_NS)
    args = parser.parse_args(argv)

    try:
        needed = [TESTBENCH, CONTROLLER, args.model] + [args.params / f"{c}.txt" for c in CORNERS]
        missing = [str(path) for path in needed if not path.is_file()]
        if missing:
            raise BenchError("missing " + ", ".join(missing))
        out = args.out.resolve()
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            futures = [pool.submit(run_corner, index, corner, out, args.model.resolve(),
                                   args.params.resolve(), args.step_ns)
                       for index, corner in enumerate(CORNERS)]
            results = [future.result() for future in futures]
    except BenchError as error:
        print(f"ctrl_sim: {error}", file=sys.stderr)
        return 1

    for corner, result in zip(CORNERS, results):
        print(f"ctrl_sim {corner}: {result['checks']} checks, {result['failures']} failed, "
              f"{result['unknown_outputs']} unknown outputs")
    total = combine(results)
    print(f"failures = {total['failures']}")
    print(f"unknown_outputs = {total['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
