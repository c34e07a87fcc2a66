"""Small SG13G2 layouts of known answer for layout/check_rules.py, drawn at test time."""

import klayout.db as kdb

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
    "Unused": (255, 0),
}


class Drawing:
    def __init__(self, top="TOP"):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(top)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(kdb.DBox(x1, y1, x2, y2))

    def write(self, path):
        self.layout.write(str(path))


# substrate ties and N+ areas

def tie(drawing, x, y=0.0, contact=True):
    """Contacted P+ active of 1 x 2 um with its lower left corner at (x, y)."""
    drawing.box("Activ", x, y, x + 1.0, y + 2.0)
    drawing.box("pSD", x - 0.2, y - 0.2, x + 1.2, y + 2.2)
    if contact:
        drawing.box("Cont", x + 0.42, y + 0.92, x + 0.58, y + 1.08)


def nplus(drawing, x1, x2, y=0.0):
    drawing.box("Activ", x1, y + 0.5, x2, y + 1.5)


def lu_near(drawing):
    tie(drawing, 0.0)
    nplus(drawing, 18.0, 20.0)


def lu_far(drawing):
    tie(drawing, 0.0)
    nplus(drawing, 20.0, 22.0)


def lu_far_in_nwell(drawing):
    tie(drawing, 0.0)
    nplus(drawing, 18.0, 20.0)
    nplus(drawing, 40.0, 42.0)
    drawing.box("NWell", 38.0, -2.0, 44.0, 4.0)


def lu_pplus_in_nwell(drawing):
    tie(drawing, -60.0)
    tie(drawing, 0.0)
    drawing.box("NWell", -2.0, -2.0, 3.0, 4.0)
    nplus(drawing, 18.0, 20.0)


def lu_tie_without_contact(drawing):
    tie(drawing, 0.0, contact=False)
    nplus(drawing, 18.0, 20.0)


def lu_two_far(drawing):
    tie(drawing, 0.0)
    nplus(drawing, 20.0, 22.0)
    nplus(drawing, -21.0, -19.0)
    nplus(drawing, 5.0, 8.0)


def lu_tie_only(drawing):
    tie(drawing, 0.0)


# wide-metal spacing

def pair(drawing, layer, width, space, length=5.0, other_width=None, other_length=None):
    """Two vertical lines side by side, the second one centred on the first."""
    other_width = other_width or width
    other_length = other_length or length
    drawing.box(layer, 0.0, 0.0, width, length)
    bottom = (length - other_length) / 2
    drawing.box(layer, width + space, bottom, width + space + other_width, bottom + other_length)


def metal(layer, width, space, **options):
    return lambda drawing: pair(drawing, layer, width, space, **options)


def metal1_two_gaps(drawing):
    for left in (0.0, 0.71, 1.42):
        drawing.box("Metal1", left, 0.0, left + 0.5, 5.0)


# name: (drawing, {result: count}); every result not named must read 0
CASES = {
    "lu_b_19um": (lu_near, {}),
    "lu_b_21um": (lu_far, {"lu_b_violations": 1}),
    "lu_b_nplus_in_nwell": (lu_far_in_nwell, {}),
    "lu_b_pplus_in_nwell": (lu_pplus_in_nwell, {"lu_b_violations": 1}),
    "lu_b_tie_without_contact": (lu_tie_without_contact, {"lu_b_violations": 1}),
    "lu_b_two_far": (lu_two_far, {"lu_b_violations": 2}),
    "lu_b_no_nplus": (lu_tie_only, {}),
    "metal1_wide_0u21": (metal("Metal1", 0.5, 0.21), {"metal1_wide_space_violations": 1}),
    "metal1_wide_0u23": (metal("Metal1", 0.5, 0.23), {}),
    "metal1_narrow_0u21": (metal("Metal1", 0.29, 0.21), {}),
    "metal1_run_0u9": (metal("Metal1", 0.5, 0.21, other_width=0.2, other_length=0.9), {}),
    "metal1_run_1u1": (metal("Metal1", 0.5, 0.21, other_width=0.2, other_length=1.1),
                       {"metal1_wide_space_violations": 1}),
    "metal1_two_gaps": (metal1_two_gaps, {"metal1_wide_space_violations": 2}),
    "metal2_wide_0u23": (metal("Metal2", 0.5, 0.23), {"metal2_wide_space_violations": 1}),
    "metal2_wide_0u25": (metal("Metal2", 0.5, 0.25), {}),
    "metal2_width_0u39": (metal("Metal2", 0.39, 0.23), {}),
    "metal4_wide_0u23": (metal("Metal4", 0.5, 0.23), {"metal4_wide_space_violations": 1}),
    "metal4_wide_0u25": (metal("Metal4", 0.5, 0.25), {}),
    "metal1_10um_0u55": (metal("Metal1", 12.0, 0.55, length=20.0), {"metal1_wide_space_violations": 1}),
    "metal1_10um_0u65": (metal("Metal1", 12.0, 0.65, length=20.0), {}),
    "metal5_10um_0u55": (metal("Metal5", 12.0, 0.55, length=20.0), {"metal5_wide_space_violations": 1}),
    "metal5_10um_0u65": (metal("Metal5", 12.0, 0.65, length=20.0), {}),
    "topmetal2_4u9_run60": (metal("TopMetal2", 6.0, 4.9, length=60.0), {"topmetal2_wide_space_violations": 1}),
    "topmetal2_5u1_run60": (metal("TopMetal2", 6.0, 5.1, length=60.0), {}),
    "topmetal2_4u9_run40": (metal("TopMetal2", 6.0, 4.9, length=40.0), {}),
}


def build(name, path):
    drawing = Drawing()
    CASES[name][0](drawing)
    drawing.write(path)
    return path
