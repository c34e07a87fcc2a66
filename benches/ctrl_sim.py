#!/usr/bin/env python3
"""ctrl_sim: the tuning-loop controller's testbench around the biquad model, in Icarus at each corner."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CASES = ("restarts", "strobe")
TESTBENCH = ROOT / "rtl" / "ocobpf_tune_tb.sv"
CONTROLLER = ROOT / "rtl" / "ocobpf_tune.sv"
MODEL = ROOT / "model" / "ocobpf_biquad.sv"
PARAMS = ROOT / "model" / "params"

# The model steps every 2.5 ns, which divides the clock's half period, so every clock edge sits at the
# same place on the step grid. Reading OUT between steps and spreading VIN's edge over a step delay the
# strobe by half a step (1.25 ns, 1.1 degrees at 2.5 MHz, about 0.25% of f0 at Q 4); the testbench
# counts it in the expected lock. The trapezoidal rule's own frequency error is (w*h)^2/12, 1.3e-4 at
# 2.5 MHz. Every case locks to the same code at 1 ns as at 2.5 ns.
STEP_NS = 2.5
JOBS = 3

SUMMARY = re.compile(r"ctrl_sim summary: corner=(\S+) cases=(\S+) checks=(\d+) failures=(\d+) "
                     r"unknown_outputs=(\d+)")
REPORTED = ("LOCK ", "RESULT ", "MIDCODE ", "FAIL ", "UNKNOWN ")


class BenchError(Exception):
    pass


def parse_log(text, corner, cases):
    """Checks, failures and unknown outputs from the log of one corner's set of cases."""
    name = f"{corner} {cases}"
    lines = text.splitlines()
    if any(line.startswith("ctrl_sim timeout") for line in lines):
        raise BenchError(f"{name}: the simulation ran into its time limit")

    summaries = [line.strip() for line in lines if line.startswith("ctrl_sim summary")]
    if len(summaries) != 1:
        raise BenchError(f"{name}: {len(summaries)} summary lines, expected one")
    match = SUMMARY.fullmatch(summaries[0])
    if not match:
        raise BenchError(f"{name}: garbled summary {summaries[0]!r}")
    if match.group(1, 2) != (corner, cases):
        raise BenchError(f"{name}: the summary is for {match.group(1)} {match.group(2)}")
    checks, failures, unknowns = map(int, match.group(3, 4, 5))
    if checks == 0:
        raise BenchError(f"{name}: the bench made no check")

    # every failed check and the first five unknown outputs print a line of their own
    failed_lines = sum(line.startswith("FAIL ") for line in lines)
    unknown_lines = sum(line.startswith("UNKNOWN ") for line in lines)
    if failed_lines != failures:
        raise BenchError(f"{name}: {failed_lines} failure lines but the summary counts {failures}")
    if unknown_lines != min(unknowns, 5):
        raise BenchError(f"{name}: {unknown_lines} unknown-output lines but the summary counts "
                         f"{unknowns}")
    return {"checks": checks, "failures": failures, "unknown_outputs": unknowns}


def combine(results):
    return {key: sum(result[key] for result in results)
            for key in ("checks", "failures", "unknown_outputs")}


def run_cases(corner, cases, out, model, params, step_ns):
    folder = out / corner / cases
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / "tb.vvp"
    compile_command = [
        "iverilog", "-g2012", "-o", str(compiled), "-s", "ocobpf_tune_tb",
        f"-DPARAM_DIR={params}",
        f"-Pocobpf_tune_tb.CORNER={CORNERS.index(corner)}",
        f"-Pocobpf_tune_tb.CASES={CASES.index(cases)}",
        f"-Pocobpf_tune_tb.STEP_NS={step_ns}",
        str(TESTBENCH), str(CONTROLLER), str(model),
    ]
    try:
        built = subprocess.run(compile_command, cwd=folder, capture_output=True, text=True)
        (folder / "compile.log").write_text(built.stdout + built.stderr)
        if built.returncode != 0:
            raise BenchError(f"{corner} {cases}: iverilog failed:\n{built.stderr.strip()}")
        ran = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True,
                             text=True)
    except FileNotFoundError as error:
        raise BenchError(f"{corner} {cases}: {error}") from error
    (folder / "sim.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{corner} {cases}: vvp exited with {ran.returncode}")
    result = parse_log(ran.stdout, corner, cases)
    result["lines"] = [line for line in ran.stdout.splitlines() if line.startswith(REPORTED)]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ctrl_sim")))
    parser.add_argument("--model", type=Path, default=MODEL)
    parser.add_argument("--params", type=Path, default=PARAMS)
    parser.add_argument("--step-ns", type=float, default=STEP_NS)
    args = parser.parse_args(argv)

    # the longer restart cases go first, so that three workers share eight runs evenly
    jobs = [(corner, cases) for cases in CASES for corner in CORNERS]
    try:
        needed = [TESTBENCH, CONTROLLER, args.model] + [args.params / f"{c}.txt" for c in CORNERS]
        needed += [args.params / f"dac_{c}.txt" for c in CORNERS]
        missing = [str(path) for path in needed if not path.is_file()]
        if missing:
            raise BenchError("missing " + ", ".join(missing))
        out = args.out.resolve()
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            futures = [pool.submit(run_cases, corner, cases, out, args.model.resolve(),
                                   args.params.resolve(), args.step_ns)
                       for corner, cases in jobs]
            results = [future.result() for future in futures]
    except BenchError as error:
        print(f"ctrl_sim: {error}", file=sys.stderr)
        return 1

    for (corner, cases), result in zip(jobs, results):
        print(f"ctrl_sim {corner} {cases}: {result['checks']} checks, {result['failures']} failed, "
              f"{result['unknown_outputs']} unknown outputs")
        for line in result["lines"]:
            print(f"  {line}")
    total = combine(results)
    print(f"failures = {total['failures']}")
    print(f"unknown_outputs = {total['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
