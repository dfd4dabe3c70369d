# klayout -b -r tests/cases/gridcheck/strip_sizes.py -rd gds=CELL.gds
# Prints, for every strip whose gates have more than one height, the row and
# the gate heights in 0.18 um tracks.
import klayout.db as db

layout = db.Layout()
layout.read(gds)  # noqa: F821 (given by -rd)
top = layout.top_cell()
activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0))).merged()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
gates = (activ & poly).merged()

for strip in activ.each():
    inside = gates & db.Region(strip)
    heights = sorted({round(gate.bbox().height() * layout.dbu / 0.18) for gate in inside.each()})
    if len(heights) > 1:
        row = "n" if strip.bbox().center().y * layout.dbu < 1.89 else "p"
        print(f"strip {row} {len(heights)} sizes: {' '.join(str(h) for h in heights)}")
