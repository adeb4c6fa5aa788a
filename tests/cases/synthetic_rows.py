import klayout.db as kdb

import rows


def add_cell(layout, name, sites=3, left=rows.NWELL_EDGE_EXTENSION, right=rows.NWELL_EDGE_EXTENSION,
             vss_rail=True, vdd_rail=True, rail_trim=0.0):
    """Draw a kit-like row cell. rail_trim shortens the VDD rail at its right end."""
    cell = layout.create_cell(name)
    width = sites * rows.SITE_WIDTH
    height = rows.ROW_HEIGHT
    extension = rows.IMPLANT_EDGE_EXTENSION

    def box(layer, x0, y0, x1, y1):
        index = layout.layer(*rows.GDS[layer])
        cell.shapes(index).insert(kdb.DBox(x0, y0, x1, y1))

    box("prBoundary", 0, 0, width, height)

    # rails, with a source strap joined to VSS as in the kit
    if vss_rail:
        box("Metal1", 0, rows.VSS_RAIL_Y[0], width, rows.VSS_RAIL_Y[1])
        box("Metal1", 0.31, 0.0, 0.62, 1.21)
    if vdd_rail:
        box("Metal1", 0, rows.VDD_RAIL_Y[0], width - rail_trim, rows.VDD_RAIL_Y[1])

    # ties
    box("Activ", 0, rows.SUBSTRATE_TIE_Y[0], width, rows.SUBSTRATE_TIE_Y[1])
    box("Activ", 0, rows.WELL_TIE_Y[0], width, rows.WELL_TIE_Y[1])
    box("pSD", -extension, rows.SUBSTRATE_TIE_PSD_Y[0], width + extension, rows.SUBSTRATE_TIE_PSD_Y[1])
    half = rows.TIE_CONT_SIZE / 2
    for x in rows.tie_contact_xs(width):
        for y in (0.0, height):
            # drawn twice, as the kit does
            box("Cont", x - half, y - half, x + half, y + half)
            box("Cont", x - half, y - half, x + half, y + half)

    # PMOS implant and VDD NWell
    box("pSD", -extension, rows.PMOS_PSD_Y[0], width + extension, rows.PMOS_PSD_Y[1])
    box("NWell", -left, rows.VDD_NWELL_Y[0], width + right, rows.VDD_NWELL_Y[1])
    return cell


def write_row(path, cells):
    """Write one GDS holding a cell per (name, options) pair, in the given order."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    for name, options in cells:
        add_cell(layout, name, **options)
    layout.write(str(path))
    return path
