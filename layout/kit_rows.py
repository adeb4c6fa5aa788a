import os
from pathlib import Path

import klayout.db as kdb

import rows

GRID = 0.005
SIDES = ("left", "right", "bottom", "top")

# float noise allowance when comparing grid values
TOLERANCE = 1e-6

GDS_HEADER = b"\x00\x06\x00\x02"


class RowProfileError(Exception):
    pass


def kit_gds():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RowProfileError("PDK_ROOT is not set, so the kit GDS cannot be found")
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise RowProfileError(f"no GDS file at {path}")
    with open(path, "rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise RowProfileError(f"{path} does not start with a GDS header record")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RowProfileError(f"klayout cannot read {path}: {error}") from error
    if layout.cells() == 0:
        raise RowProfileError(f"{path} holds no cells")
    return layout


def _um(layout, value):
    return round(round(value * layout.dbu / GRID) * GRID, 3)


def _cell(layout, cell_name):
    cell = layout.cell(cell_name)
    if cell is None:
        raise RowProfileError(f"no cell {cell_name}")
    return cell


def _region(layout, cell, name):
    index = layout.find_layer(*rows.GDS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _boundary(layout, cell):
    box = _region(layout, cell, "prBoundary").bbox()
    if box.empty():
        raise RowProfileError(f"{cell.name} has no prBoundary")
    return box


def _band(region, y, x0=None, x1=None):
    # y0 and y1 bound what the region covers without a gap over every x where it
    # crosses the line, so a strap joined to a rail does not widen the rail

    if region.is_empty():
        return None
    extent = region.bbox()
    left = extent.left if x0 is None else x0
    right = extent.right if x1 is None else x1
    crossing = (region & kdb.Region(kdb.Box(left, y - 1, right, y + 1))).merged()
    if crossing.is_empty():
        return None

    spans = [polygon.bbox() for polygon in crossing.each()]
    columns = kdb.Region()
    for span in spans:
        columns.insert(kdb.Box(span.left, extent.bottom, span.right, extent.top))
    gaps = columns - region

    bottom, top = extent.bottom, extent.top
    for gap in gaps.each():
        box = gap.bbox()
        if box.top <= y:
            bottom = max(bottom, box.top)
        else:
            top = min(top, box.bottom)
    return min(s.left for s in spans), max(s.right for s in spans), bottom, top


def _rail(layout, metal, boundary, y, cell_name, supply):
    band = _band(metal, y, boundary.left, boundary.right)
    if band is not None:
        strip = kdb.Region(kdb.Box(boundary.left, band[2], boundary.right, band[3]))
        if (strip - metal).is_empty():
            return _um(layout, band[2]), _um(layout, band[3])
    raise RowProfileError(f"{cell_name} has no {supply} rail over its full width")


def row_profile(layout, cell_name):
    cell = _cell(layout, cell_name)
    boundary = _boundary(layout, cell)

    def um(value):
        return _um(layout, value)

    metal = _region(layout, cell, "Metal1")
    activ = _region(layout, cell, "Activ")
    psd = _region(layout, cell, "pSD")
    nwell = _region(layout, cell, "NWell")
    cont = _region(layout, cell, "Cont")

    profile = {
        "boundary": tuple(um(v) for v in (boundary.left, boundary.bottom, boundary.right, boundary.top)),
        "vss_rail": _rail(layout, metal, boundary, boundary.bottom, cell_name, "VSS"),
        "vdd_rail": _rail(layout, metal, boundary, boundary.top, cell_name, "VDD"),
    }

    # ties under the rails
    substrate = _band(activ, boundary.bottom, boundary.left, boundary.right)
    well = _band(activ, boundary.top, boundary.left, boundary.right)
    profile["substrate_tie"] = None if substrate is None else (um(substrate[2]), um(substrate[3]))
    profile["well_tie"] = None if well is None else (um(well[2]), um(well[3]))

    centres = set()
    if substrate is not None:
        tie = kdb.Region(kdb.Box(substrate[0], substrate[2], substrate[1], substrate[3]))
        for polygon in cont.inside(tie).each():
            centres.add(um(polygon.bbox().center().x))
    profile["tie_contacts"] = sorted(centres)

    # implants and VDD NWell
    def outline(polygons):
        box = kdb.Box()
        for polygon in polygons:
            box += polygon.bbox()
        return None if box.empty() else (um(box.left), um(box.right), um(box.bottom), um(box.top))

    bottom_line = kdb.Region(kdb.Box(boundary.left, boundary.bottom - 1, boundary.right, boundary.bottom + 1))
    top_line = kdb.Region(kdb.Box(boundary.left, boundary.top - 1, boundary.right, boundary.top + 1))
    middle = boundary.center().y
    profile["substrate_tie_psd"] = outline(psd.interacting(bottom_line).each())
    profile["pmos_psd"] = outline(
        p for p in psd.not_interacting(bottom_line).each() if p.bbox().center().y > middle
    )
    profile["vdd_nwell"] = outline(nwell.interacting(top_line).each())
    return profile


def nwell_overhang(layout, cell_name):
    cell = _cell(layout, cell_name)
    boundary = _boundary(layout, cell)
    nwell = _region(layout, cell, "NWell").bbox()
    if nwell.empty():
        raise RowProfileError(f"{cell_name} has no NWell")
    return {
        "left": _um(layout, boundary.left - nwell.left),
        "right": _um(layout, nwell.right - boundary.right),
        "bottom": _um(layout, boundary.bottom - nwell.bottom),
        "top": _um(layout, nwell.top - boundary.top),
    }


def bounded_cells(layout):
    index = layout.find_layer(*rows.GDS["prBoundary"])
    if index is None:
        return []
    return [cell.name for cell in layout.each_cell() if not cell.shapes(index).is_empty()]


def overhangs(layout, cells=None, sides=("left", "right")):
    unknown = set(sides) - set(SIDES)
    if unknown or not sides:
        raise RowProfileError(f"sides must be taken from {SIDES}, got {tuple(sides)}")
    names = bounded_cells(layout) if cells is None else list(cells)
    if not names:
        raise RowProfileError("no cell with a prBoundary to measure")
    measured = []
    for name in names:
        reach = nwell_overhang(layout, name)
        measured.extend((name, side, reach[side]) for side in sides)
    return measured


def widest_overhang(layout, cells=None, sides=("left", "right")):
    measured = overhangs(layout, cells, sides)
    widest = max(value for _, _, value in measured)
    holders = sorted(entry for entry in measured if entry[2] >= widest - TOLERANCE)
    return widest, holders


def check_overhang(layout, limit=0.30, usual=rows.NWELL_EDGE_EXTENSION, cells=None):
    measured = overhangs(layout, cells)
    over = sorted(entry for entry in measured if entry[2] > limit + TOLERANCE)
    if over:
        listed = ", ".join(f"{name} {side} {value:.3f}" for name, side, value in over)
        raise RowProfileError(f"NWell reaches past {limit:.3f} um beyond the boundary: {listed}")
    return sorted(entry for entry in measured if entry[2] > usual + TOLERANCE)
