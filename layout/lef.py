"""LEF abstracts of CORDIAL cells, read from the generated GDS."""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

import cell_table
import kit_rows
from rows import GDS, ROW_HEIGHT, SITE_WIDTH

# LEF class by the kind of the cell table; every other kind is plain CORE
KIND_CLASSES = {"filler": "CORE SPACER", "tap": "CORE WELLTAP"}


def table_classes(path=cell_table.TABLE):
    return {row["name"]: KIND_CLASSES.get(row["kind"], "CORE") for row in cell_table.read(path)}

DIRECTIONS = {"A": "INPUT", "Z": "OUTPUT", "Y": "OUTPUT"}

SUPPLIES = {
    "VDD": "POWER",
    "VSS": "GROUND",
    "VDDL": "POWER",
}

METALS = ["Metal1", "Metal2"]


class LefError(Exception):
    pass


def number(value_dbu, dbu):
    thousandths = value_dbu * dbu * 1000
    if abs(thousandths - round(thousandths)) > 1e-6:
        raise LefError(f"coordinate {value_dbu * dbu} um is off the 0.001 um grid")
    text = f"{round(thousandths) / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def rectangles(region, what):
    boxes = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_simple):
            if not piece.is_box():
                raise LefError(f"{what} has a non-rectilinear shape {polygon}")
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def rect_lines(boxes, dbu, indent):
    lines = []
    for box in boxes:
        corners = " ".join(number(value, dbu) for value in (box.left, box.bottom, box.right, box.top))
        lines.append(f"{indent}RECT {corners} ;")
    return lines


def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such GDS file")
    try:
        layout = kit_rows.read_gds(path)
    except kit_rows.RowProfileError as error:
        raise LefError(f"{path}: cannot read GDS ({error})") from error
    name = path.name.removesuffix(".gds")
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{path}: no cell named {name}")
    return layout, cell


def layer_region(layout, cell, key):
    index = layout.find_layer(*GDS[key])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def layer_texts(layout, cell, key):
    index = layout.find_layer(*GDS[key])
    if index is None:
        return []
    return list(kdb.Texts(cell.begin_shapes_rec(index)).each())


def boundary(layout, cell, where):
    region = layer_region(layout, cell, "prBoundary")
    if region.is_empty():
        raise LefError(f"{where}: no prBoundary (189/4) shape")
    if region.count() != 1 or not region[0].is_box():
        raise LefError(f"{where}: prBoundary is not a single rectangle")
    box = region.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{where}: prBoundary does not start at the origin ({box})")

    site = round(SITE_WIDTH / layout.dbu)
    height = round(ROW_HEIGHT / layout.dbu)
    if box.width() % site != 0:
        raise LefError(f"{where}: width {box.width() * layout.dbu:g} um is not a multiple of {SITE_WIDTH} um")
    if box.height() != height:
        raise LefError(f"{where}: height {box.height() * layout.dbu:g} um is not {ROW_HEIGHT} um")
    return box


def ports(layout, cell, where):
    """Map each port name to its pin shapes, per metal."""
    found = {}
    for metal in METALS:
        shapes = list(layer_region(layout, cell, f"{metal}.pin").each())
        labels = layer_texts(layout, cell, f"{metal}.text")

        names = [set() for _ in shapes]
        for label in labels:
            position = label.position()
            hits = [k for k, polygon in enumerate(shapes) if polygon.inside(position)]
            if not hits:
                x, y = (number(value, layout.dbu) for value in (position.x, position.y))
                raise LefError(f"{where}: label {label.string} at ({x}, {y}) has no {metal} pin shape under it")
            for k in hits:
                names[k].add(label.string)

        for polygon, owners in zip(shapes, names):
            if not owners:
                raise LefError(f"{where}: {metal} pin shape {polygon} has no label")
            if len(owners) > 1:
                raise LefError(f"{where}: {metal} pin shape {polygon} carries labels {', '.join(sorted(owners))}")
            owner = owners.pop()
            found.setdefault(owner, {}).setdefault(metal, kdb.Region()).insert(polygon)
    return found


def macro(path, classes, directions):
    layout, cell = read_top(path)
    name = cell.name
    where = f"{path} ({name})"
    dbu = layout.dbu
    box = boundary(layout, cell, where)
    pins = ports(layout, cell, where)

    missing = [supply for supply in SUPPLIES if supply not in pins]
    if missing:
        raise LefError(f"{where}: no pin for {', '.join(missing)}")
    signals = sorted(pin for pin in pins if pin not in SUPPLIES)
    unknown = [pin for pin in signals if pin not in directions]
    if unknown:
        raise LefError(f"{where}: no direction given for pin {', '.join(unknown)}")

    lines = [
        f"MACRO {name}",
        f"  CLASS {classes.get(name, 'CORE')} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {number(box.width(), dbu)} BY {number(box.height(), dbu)} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]

    for pin in list(SUPPLIES) + signals:
        lines.append(f"  PIN {pin}")
        if pin in SUPPLIES:
            lines += ["    DIRECTION INOUT ;", f"    USE {SUPPLIES[pin]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {directions[pin]} ;", "    USE SIGNAL ;"]
        lines.append("    PORT")
        for metal in METALS:
            if metal in pins[pin]:
                lines.append(f"      LAYER {metal} ;")
                lines += rect_lines(rectangles(pins[pin][metal], f"{where} pin {pin}"), dbu, "        ")
        lines += ["    END", f"  END {pin}"]

    obstructions = []
    for metal in METALS:
        drawn = layer_region(layout, cell, metal) - layer_region(layout, cell, f"{metal}.pin")
        obstructions.append((metal, drawn))
    obstructions.append(("Via1", layer_region(layout, cell, "Via1")))
    if any(not region.is_empty() for _, region in obstructions):
        lines.append("  OBS")
        for layer, region in obstructions:
            if region.is_empty():
                continue
            lines.append(f"    LAYER {layer} ;")
            lines += rect_lines(rectangles(region, f"{where} {layer}"), dbu, "      ")
        lines.append("  END")

    lines.append(f"END {name}")
    return lines


def lef_text(gds_paths, classes=None, directions=DIRECTIONS):
    classes = table_classes() if classes is None else classes
    if not gds_paths:
        raise LefError("no GDS given")
    lines = [
        "# Generated by layout/lef.py from the generated GDS. Do not edit.",
        "",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
    ]
    for path in gds_paths:
        lines += macro(path, classes, directions)
        lines.append("")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF of CORDIAL cells from their GDS.")
    parser.add_argument("--out", required=True, type=Path, help="LEF file to write")
    parser.add_argument("--direction", action="append", default=[], metavar="PIN=DIRECTION",
                        help="direction of a signal pin, added to the defaults")
    parser.add_argument("gds", nargs="+", type=Path, help="build/gds/NAME.gds, one per cell, in macro order")
    args = parser.parse_args(argv)

    directions = dict(DIRECTIONS)
    for item in args.direction:
        pin, _, direction = item.partition("=")
        if not pin or direction not in ("INPUT", "OUTPUT", "INOUT"):
            parser.error(f"bad --direction {item!r}")
        directions[pin] = direction

    try:
        text = lef_text(args.gds, table_classes(), directions)
    except (LefError, cell_table.TableError) as error:
        print(f"lef.py: error: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
