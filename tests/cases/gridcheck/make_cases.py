# klayout -b -r tests/cases/gridcheck/make_cases.py -rd out=DIR
import os

import klayout.db as db

PITCH = 0.51
TRACK = 0.18
GATE_L = 0.13
HALF = 0.15
EXTENSION = 0.18
WIDTH = 2.40
HEIGHT = 3.78

ACTIV = (1, 0)
GATPOLY = (5, 0)
BOUNDARY = (189, 4)


def column(c):
    return (c + 0.5) * PITCH


# A cell of two slots: an n strip of two 3-track legs from 0.59 um up and a
# p strip of two 4-track legs down to 3.18 um, with both tie strips.
BASE = {
    "strips": [
        # row, first slot, legs, tracks, bottom
        ("n", 1, 2, 3, 0.59),
        ("p", 1, 2, 4, 3.18 - 4 * TRACK),
    ],
    "gate_length": GATE_L,
    "gate_shift": 0.0,  # first n gate, off the grid
    "gate_short": 0.0,  # first n gate, poly stopping short of the strip top
    "height_extra": 0.0,  # n strip, added to its top
    "lift": 0.0,  # n strip, moved up whole
    "end_extra": 0.0,  # n strip, added to its right end
    "step": False,  # n strip, a 2-track Activ step past its right end
    "layers": (ACTIV, GATPOLY, BOUNDARY),
}

# case -> changes against BASE
CASES = {
    "base": {},
    "gate_long": {"gate_length": GATE_L + 0.005},
    "gate_off_grid": {"gate_shift": 0.005},
    "step": {"step": True},
    "gate_short": {"gate_short": 0.005},
    "height_off_track": {"height_extra": 0.005},
    "size_above_max": {"strips": [("n", 1, 2, 4, 0.59), ("p", 1, 2, 4, 3.18 - 4 * TRACK)]},
    "size_least": {"strips": [("n", 1, 2, 2, 0.59), ("p", 1, 2, 4, 3.18 - 4 * TRACK)]},
    "size_below_least": {"strips": [("n", 1, 2, 1, 0.59), ("p", 1, 2, 4, 3.18 - 4 * TRACK)]},
    "edge_lifted": {"lift": 0.005},
    "end_inside": {"end_extra": -0.005},
    "end_past": {"end_extra": 0.005},
    "no_gatpoly": {"layers": (ACTIV, BOUNDARY)},
}


def box(shapes, layout, x0, y0, x1, y1):
    shapes.insert(db.DBox(x0, y0, x1, y1).to_itype(layout.dbu))


def build(name, changes, folder):
    spec = dict(BASE)
    spec.update(changes)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("gridcase")
    layers = {key: layout.layer(*key) for key in spec["layers"]}

    def draw(key, *corners):
        if key in layers:
            box(cell.shapes(layers[key]), layout, *corners)

    draw(BOUNDARY, 0, 0, WIDTH, HEIGHT)
    draw(ACTIV, 0, -0.15, WIDTH, 0.15)
    draw(ACTIV, 0, HEIGHT - 0.15, WIDTH, HEIGHT + 0.15)

    for row, first, legs, tracks, bottom in spec["strips"]:
        top = bottom + tracks * TRACK
        right = column(first + legs - 1) + HALF
        if row == "n":
            bottom += spec["lift"]
            top += spec["lift"] + spec["height_extra"]
            right += spec["end_extra"]
        draw(ACTIV, column(first - 1) - HALF, bottom, right, top)
        if row == "n" and spec["step"]:
            draw(ACTIV, right, bottom, right + PITCH, bottom + 2 * TRACK)
        for k in range(first, first + legs):
            x = k * PITCH
            half = spec["gate_length"] / 2 if (row, k) == ("n", first) else GATE_L / 2
            if (row, k) == ("n", first):
                x += spec["gate_shift"]
            stop = top + EXTENSION
            if (row, k) == ("n", first) and spec["gate_short"]:
                stop = top - spec["gate_short"]
            draw(GATPOLY, x - half, bottom - EXTENSION, x + half, stop)

    layout.write(os.path.join(folder, name + ".gds"))


folder = out  # noqa: F821 (given by -rd)
os.makedirs(folder, exist_ok=True)
for name, changes in CASES.items():
    build(name, changes, folder)
