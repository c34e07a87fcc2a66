#!/usr/bin/env python3
"""Our own measurement of the substrate-tie reach (LU.b) and the wide-metal spacing on a GDS."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as kdb

# SG13G2 layers (layer, datatype), as in the kit's KLayout layer properties and DRC layer definitions
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

TIE_REACH = 20.0

# Wide-metal rules of the kit's KLayout DRC deck (sections 5.16 Metal1, 5.17 Metaln and 5.25 TopMetal2)
# as rule, width above which a line is wide, run above which the space applies and least space, in um
METALS = [
    ("metal1", "Metal1", (8, 0), [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)]),
    ("metal2", "Metal2", (10, 0), [("M2.e", 0.39, 1.0, 0.24), ("M2.f", 10.0, 10.0, 0.6)]),
    ("metal3", "Metal3", (30, 0), [("M3.e", 0.39, 1.0, 0.24), ("M3.f", 10.0, 10.0, 0.6)]),
    ("metal4", "Metal4", (50, 0), [("M4.e", 0.39, 1.0, 0.24), ("M4.f", 10.0, 10.0, 0.6)]),
    ("metal5", "Metal5", (67, 0), [("M5.e", 0.39, 1.0, 0.24), ("M5.f", 10.0, 10.0, 0.6)]),
    ("topmetal2", "TopMetal2", (134, 0), [("TM2.bR", 5.0, 50.0, 5.0)]),
]

SHOWN_PLACES = 5


class RuleError(Exception):
    pass


class Result:
    def __init__(self, name):
        self.name = name
        self.places = []
        self.notes = []

    def lines(self):
        yield f"{self.name} = {len(self.places)}"
        for note in self.notes:
            yield f"  note: {note}"
        for place in self.places[:SHOWN_PLACES]:
            yield f"  {place}"
        if len(self.places) > SHOWN_PLACES:
            yield f"  and {len(self.places) - SHOWN_PLACES} more"


def load(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"missing file {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"unreadable GDS {path}: {error}") from None

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise RuleError(f"no cell {top_name} in {path}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise RuleError(f"no cells in {path}")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise RuleError(f"{len(tops)} top cells in {path} ({names}), choose one with --top")
        cell = tops[0]

    if cell.bbox().empty():
        raise RuleError(f"cell {cell.name} in {path} has no shapes")
    return layout, cell


class Checker:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

    def shapes(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return kdb.Region()
        return kdb.Region(self.cell.begin_shapes_rec(index))

    def units(self, microns):
        return round(microns / self.dbu)

    def point(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f}) um"

    def circle(self, radius):
        # Vertices lie on the circle, so the reach falls short of the radius by under 2 nm.
        steps = 256
        return kdb.Polygon([kdb.Point(round(radius * math.cos(2 * math.pi * i / steps)),
                                      round(radius * math.sin(2 * math.pi * i / steps)))
                            for i in range(steps)])

    def latchup(self):
        result = Result("lu_b_violations")

        # LU.b of the kit's KLayout DRC deck, section 7.2 Latch-up, on its own derived layers
        # (pwell, nactiv, pactiv, ptap and nact_fet of the common derivations)
        chip = kdb.Region(self.cell.bbox())
        digisub = self.shapes(DIGISUB)
        pwell = chip - self.shapes(PWELL_BLOCK) - self.shapes(NWELL) - (digisub - digisub.sized(-self.units(0.001)))
        activ = self.shapes(ACTIV)
        psd = self.shapes(PSD)
        nplus = (activ - (psd + self.shapes(NSD_BLOCK))) & pwell
        # A tie must hold a contact here, which the kit's ptap does not ask for.
        ties = (activ & psd & pwell).interacting(self.shapes(CONT))

        if nplus.is_empty():
            result.notes.append("no N+ active outside an N-well, so LU.b has nothing to measure")
            return result
        if ties.is_empty():
            result.notes.append("no contacted P+ active outside an N-well (substrate tie)")

        # The kit's LU.b flags an N+ area only when all of it is out of reach, but we flag any part of it.
        reach = ties.minkowski_sum(self.circle(self.units(TIE_REACH))).merged()
        beyond = nplus - reach
        for area in nplus.interacting(beyond).each():
            box = area.bbox()
            outside = (kdb.Region(area) & beyond).area() * self.dbu ** 2
            result.places.append(f"LU.b: N+ area {self.point(box.p1)} to {self.point(box.p2)}"
                                 f" has {outside:.3f} um2 farther than {TIE_REACH:g} um from a tie")
        return result

    def wide_space(self, name, title, layer, rules):
        result = Result(f"{name}_wide_space_violations")
        metal = self.shapes(layer)
        if metal.is_empty():
            result.notes.append(f"no {title} shapes")
            return result

        # TM2.bR is only a recommended rule in the kit, but we always check it. Like the kit, we skip
        # wide TopMetal2 inside IND (inductor) areas.
        lines = metal - self.shapes(IND) if name == "topmetal2" else metal

        # We measure every short space on the layer and keep the gaps whose edge runs along a wide
        # part for longer than the run. The kit's deck measures the metal against its own wide part
        # instead, and there KLayout's shielding hides the gap between two wide lines, because each
        # wide part lies on its own line's edge.
        pairs = []
        for rule, width, run, space in rules:
            half = self.units(width / 2)
            wide_edges = lines.sized(-half).sized(half).edges()
            least_run = self.units(run) + 1
            found = metal.space_check(self.units(space), metrics=kdb.Region.Projection, min_projection=least_run)
            for pair in found.each():
                along = max((kdb.Edges([edge]) & wide_edges).length() for edge in (pair.first, pair.second))
                if along >= least_run:
                    pairs.append((rule, space, pair))

        # A gap that breaks both the .e and the .f rule is counted once
        gaps = kdb.Region([pair.polygon(0) for _, _, pair in pairs]).merged()
        for gap in gaps.each():
            inside = [(pair.distance(), rule, space) for rule, space, pair in pairs
                      if gap.inside(pair.first.p1) and gap.inside(pair.first.p2)]
            distance, rule, space = min(inside)
            result.places.append(f"{rule}: space {distance * self.dbu:.3f} um (least {space:g} um)"
                                 f" at {self.point(gap.bbox().center())}")
        return result

    def run(self):
        needed = [ACTIV] + [layer for _, _, layer, _ in METALS]
        if all(self.shapes(layer).is_empty() for layer in needed):
            raise RuleError(f"cell {self.cell.name} has no shapes on Activ or Metal1 to TopMetal2")
        results = [self.latchup()]
        results += [self.wide_space(*metal) for metal in METALS]
        return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing of SG13G2 on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the GDS has several")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = load(arguments.gds, arguments.top)
        results = Checker(layout, cell).run()
    except RuleError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2

    for result in results:
        print("\n".join(result.lines()))
    return 1 if any(result.places for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
