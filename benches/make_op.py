#!/usr/bin/env python3
"""Writes benches/op.sp: the saturation margin of every signal-path device, from the cells' own device lists."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# instance path in the bench, cell file, devices left out (enable logic and power-down clamps)
BLOCKS = [
    ("xdut.xcore.xcf", "ocobpf_cf", {"xmi1", "xmi2", "xmb3"}),
    ("xdut.xcore.xvf", "ocobpf_vf", {"xmi1", "xmi2", "xmb3"}),
    ("xdut.xbuf", "ocobpf_buf", {"xmi1", "xmi2", "xmsw", "xmd1", "xmd2"}),
]

HEAD = """* ocobpf op: least Vds - Vdsat over the signal path, Itune placed and at 50 uA
* Written by benches/make_op.py from the cells' device lists; edit that script, not this deck.
.include benches/fixture.inc
vsig vin_src vin_dc 0
ven en 0 {vdd}

.control
save all
op
let rail = v(vdd)
set rail = "$&rail"
alter vrange dc = $rail
set carrier = 2.5e6
.endc
.include benches/place.inc
"""


def devices():
    found = []
    for path, cell, skipped in BLOCKS:
        text = (ROOT / "cells" / f"{cell}.spice").read_text()
        for name, model in re.findall(r"(?im)^(x\w+)\s+(?:\S+\s+){4}(sg13_hv_[np]mos)\b", text):
            if name.lower() not in skipped:
                found.append(f"@n.{path}.{name.lower()}.n{model}[vsat]")
    return found


def case(label):
    lines = [".control"]
    if label == "imax":
        lines.append("alter iitune dc = 50e-6")
    lines.append("op")
    for index, probe in enumerate(devices()):
        lines.append(f"let margin = {probe}")
        lines.append(f'echo "{probe} $&margin" {">" if index == 0 else ">>"} op_{label}.txt')
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def main():
    deck = HEAD + case("placed") + case("imax") + ".control\nrusage time\n.endc\n.end\n"
    (ROOT / "benches" / "op.sp").write_text(deck)


if __name__ == "__main__":
    main()
