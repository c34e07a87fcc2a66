#!/usr/bin/env python3
"""Draws doc/plots/response.png from the ac runs of a sign-off: VIN to OUT at each corner, both ranges."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def main(argv):
    runs = Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/ocobpf/spec/ac"
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, colour in zip(CORNERS, ("black", "tab:red", "tab:blue", "tab:green")):
        for rng, style in (("r0", "-"), ("r1", "--")):
            frequency, vectors = measure.read_ac(runs / corner / f"ac_{rng}.txt")
            gain = 20 * np.log10(np.abs(measure.vector(vectors, "v(out)")))
            axis.semilogx(frequency / 1e6, gain, style, color=colour, linewidth=1,
                          label=f"{corner}, range {rng[1]}")
    axis.set_xlim(0.2, 16)
    axis.set_ylim(-30, 3)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("VIN to OUT (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2, loc="lower center")
    axis.set_title("ocobpf, Itune placed, extracted core", fontsize=9)
    figure.tight_layout()
    output = ROOT / "doc/plots/response.png"
    figure.savefig(output)
    print(f"wrote {output.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv)
