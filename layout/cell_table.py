"""The CORDIAL cell table, cells/table.txt."""

import argparse
import sys
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "cells" / "table.txt"
KINDS = ("filler", "tap", "converter", "tie")


class TableError(ValueError):
    pass


def read(path=TABLE):
    """Rows of the table in order, each a dict with name, kind and generator."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read the cell table {path}: {error.strerror}") from None
    cells = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 3:
            raise TableError(f"{path}:{number}: a row needs cell, kind and generator, found {line!r}")
        name, kind, generator = words
        if kind not in KINDS:
            raise TableError(f"{path}:{number}: kind {kind!r} is none of {', '.join(KINDS)}")
        if any(cell["name"] == name for cell in cells):
            raise TableError(f"{path}:{number}: {name} is listed twice")
        cells.append({"name": name, "kind": kind, "generator": generator})
    if not cells:
        raise TableError(f"{path} lists no cell")
    return cells


def names(kind=None, path=TABLE):
    return [cell["name"] for cell in read(path) if kind in (None, cell["kind"])]


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the cells of the CORDIAL cell table")
    parser.add_argument("--kind", choices=KINDS)
    parser.add_argument("--table", default=str(TABLE))
    args = parser.parse_args(argv)
    try:
        print(" ".join(names(args.kind, args.table)))
    except TableError as error:
        print(f"cell_table.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
