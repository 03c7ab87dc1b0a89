import os

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "TopMetal2": (134, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "pSD": (14, 0),
}
LABELS = {
    "Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
    "Metal5": (67, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25),
}

# The kit's no-fill markers keep chip-level fill off a drawn capacitor, so that fill adds no
# capacitance that the extraction lacks. signoff's extraction reads them as its block layers
# and then loses the wiring capacitance beneath them (21.3 fF of the multiplier's 53.6 fF), so
# they are drawn only into the copies that go to the chip, with -rd markers=1.
NO_FILL = {
    "Activ": (1, 23), "GatPoly": (5, 23), "Metal1": (8, 23), "Metal2": (10, 23),
    "Metal3": (30, 23), "Metal4": (50, 23), "Metal5": (67, 23), "TopMetal1": (126, 23),
    "TopMetal2": (134, 23),
}


def um(value):
    return int(round(value * 1000))


class Drawing:
    """One top cell of a leaf block, drawn in um, with the kit's PCells placed one at a time."""

    def __init__(self, name, markers=False):
        self.markers = markers
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        shapes = self.top.shapes(self.layout.layer(*LAYERS[layer]))
        shapes.insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def label(self, layer, text, x, y):
        shapes = self.top.shapes(self.layout.layer(*LABELS[layer]))
        shapes.insert(db.Text(text, db.Trans(um(x), um(y))))

    def place(self, name, parameters, x, y, rotation=0, mirror=False):
        """Places a PCell of SG13_dev with its origin at (x, y), turned by a multiple of 90 degrees."""
        cell = self.layout.create_cell(name, "SG13_dev", parameters)
        if cell is None:
            raise ValueError(f"no PCell {name} with {parameters}")
        trans = db.Trans(rotation // 90, mirror, um(x), um(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return cell

    def bounds(self, cell):
        """The box of a placed PCell in um, before its placement."""
        box = cell.bbox()
        return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000

    def via(self, bottom, top_layer, x, y, columns=1, rows=None):
        parameters = {
            "b_layer": bottom, "t_layer": top_layer,
            "vn_columns": columns, "vn_rows": columns if rows is None else rows,
        }
        return self.place("via_stack", parameters, x, y)

    def no_fill(self, x1, y1, x2, y2, layers=tuple(NO_FILL)):
        if not self.markers:
            return
        for layer in layers:
            shapes = self.top.shapes(self.layout.layer(*NO_FILL[layer]))
            shapes.insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    def write(self, output):
        os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
        self.layout.write(output)
