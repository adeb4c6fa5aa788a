import argparse
import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cell_table
from template import gds_folder


def build(row):
    module = importlib.import_module(row["generator"])
    if row["kind"] == "converter":
        return module.build(row["name"])
    return module.build()


def main():
    parser = argparse.ArgumentParser(description="generate the CORDIAL layouts")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--out", default=str(gds_folder()))
    args = parser.parse_args()
    try:
        table = {row["name"]: row for row in cell_table.read()}
    except cell_table.TableError as error:
        sys.exit(f"build.py: error: {error}")
    for name in args.cells or table:
        if name not in table:
            sys.exit(f"build.py: error: {name} is not in the cell table {cell_table.TABLE}")
        path = build(table[name]).write(args.out)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
