"""Small row cells for the LEF writer tests, drawn on the CORDIAL row template."""

from pathlib import Path

import klayout.db as kdb

DBU = 0.001
ROW_HEIGHT = 3.78
SITE_WIDTH = 0.48

LAYERS = {
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via1": (19, 0),
    "prBoundary": (189, 4),
}


def box(x0, y0, x1, y1):
    return kdb.DBox(x0, y0, x1, y1)


def add(layout, cell, key, shape):
    cell.shapes(layout.layer(*LAYERS[key])).insert(shape)


def add_pin(layout, cell, metal, name, shape, label=True):
    add(layout, cell, metal, shape)
    add(layout, cell, f"{metal}.pin", shape)
    if label:
        centre = shape.center()
        add(layout, cell, f"{metal}.text", kdb.DText(name, centre.x, centre.y))


def row_cell(name, sites=1, width=None, height=ROW_HEIGHT, boundary=True, supplies=("VSS", "VDD", "VDDL")):
    """A cell with the VDD and VSS rails and the VDDL track across its width."""
    width = sites * SITE_WIDTH if width is None else width
    layout = kdb.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(name)

    if boundary:
        add(layout, cell, "prBoundary", box(0, 0, width, height))

    # supplies
    rails = {
        "VSS": ("Metal1", box(0, -0.22, width, 0.22)),
        "VDD": ("Metal1", box(0, 3.56, width, 4.00)),
        "VDDL": ("Metal2", box(0, 0.69, width, 0.99)),
    }
    for supply in supplies:
        add_pin(layout, cell, rails[supply][0], supply, rails[supply][1])
    return layout, cell


def signal_cell(name="cordial_pin_case"):
    """Four sites with pin A, a Metal1 wire beside it and a Via1 on the VDDL track."""
    layout, cell = row_cell(name, sites=4)

    # pin A covers only the lower part of its wire
    add(layout, cell, "Metal1", box(0.86, 1.30, 1.10, 3.00))
    add_pin(layout, cell, "Metal1", "A", box(0.86, 1.30, 1.10, 2.20))

    # L-shaped wire
    wire = kdb.DPolygon([
        kdb.DPoint(1.34, 1.30), kdb.DPoint(1.34, 3.30), kdb.DPoint(1.58, 3.30),
        kdb.DPoint(1.58, 1.54), kdb.DPoint(1.82, 1.54), kdb.DPoint(1.82, 1.30),
    ])
    add(layout, cell, "Metal1", wire)

    # strap landing
    add(layout, cell, "Metal1", box(0.355, 0.645, 0.605, 1.035))
    add(layout, cell, "Via1", box(0.385, 0.745, 0.575, 0.935))
    return layout, cell


def write(layout, directory, file_name=None):
    name = layout.top_cell().name
    path = Path(directory) / (file_name or f"{name}.gds")
    layout.write(str(path))
    return path


def library(directory):
    """The three reference cells, in macro order."""
    return [
        write(row_cell("cordial_fill_vddl_1", sites=1)[0], directory),
        write(row_cell("cordial_tap_vddl", sites=4)[0], directory),
        write(signal_cell()[0], directory),
    ]
