#!/usr/bin/env python3
"""Copies the Itune DAC's law from the dac bench's run at each corner into the model's parameter folder."""

import argparse
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CODES = 64


class LawError(Exception):
    pass


def read_law(path):
    """Current (A) at each code from a dac_law.txt table: a header line, then code and current, as wrdata
    writes them."""
    if not path.is_file():
        raise LawError(f"no DAC law at {path}")
    currents = {}
    for number, line in enumerate(path.read_text().splitlines()):
        words = line.split()
        if not words or number == 0 and words[0].isalpha():
            continue
        try:
            value, amps = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise LawError(f"{path}:{number + 1}: garbled line {line!r}") from None
        code = int(round(value))
        if code != value:
            raise LawError(f"{path}:{number + 1}: code {value:g} is not a whole number")
        if code in currents or not 0 <= code < CODES or not amps > 0:
            raise LawError(f"{path}:{number + 1}: code {code} at {amps:g} A is out of place")
        currents[code] = amps
    if sorted(currents) != list(range(CODES)):
        raise LawError(f"{path}: {len(currents)} codes, not {CODES}")
    return [currents[code] for code in range(CODES)]


def law_text(corner, currents, source):
    lines = [f"# Itune DAC law at {corner}, written by benches/dac_law.py from {source}", "code current_a"]
    lines += [f"{code} {amps:.6e}" for code, amps in enumerate(currents)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder with one signoff sim output folder per corner")
    parser.add_argument("params", type=Path, help="the model's parameter folder")
    args = parser.parse_args(argv)
    try:
        laws = {corner: read_law(args.runs / corner / "spec" / "dac" / corner / "dac_law.txt")
                for corner in CORNERS}
    except LawError as error:
        print(f"dac_law: {error}", file=sys.stderr)
        return 1
    for corner, currents in laws.items():
        source = f"the dac bench's run (signoff sim signoff/ocobpf_dac.toml dac --corner {corner})"
        (args.params / f"dac_{corner}.txt").write_text(law_text(corner, currents, source))
    return 0


if __name__ == "__main__":
    sys.exit(main())
