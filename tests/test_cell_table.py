import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import cell_table
import converter
from cell_table import TableError

ROOT = Path(__file__).resolve().parents[1]
READER = ROOT / "layout" / "cell_table.py"
HEADER = "# cell  kind  generator\n"
ROWS = """cordial_fill_vddl_1  filler     cordial_fill_vddl_1
cordial_lcmlc_x1     converter  converter
cordial_tiehi_vddl   tie        cordial_tiehi_vddl
"""


def table(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_rows_in_order_with_kinds(tmp_path):
    path = table(tmp_path, HEADER + ROWS.replace("converter  converter", "converter  converter  # the x1"))
    assert cell_table.read(path) == [
        {"name": "cordial_fill_vddl_1", "kind": "filler", "generator": "cordial_fill_vddl_1"},
        {"name": "cordial_lcmlc_x1", "kind": "converter", "generator": "converter"},
        {"name": "cordial_tiehi_vddl", "kind": "tie", "generator": "cordial_tiehi_vddl"},
    ]
    assert cell_table.names(path=path) == ["cordial_fill_vddl_1", "cordial_lcmlc_x1", "cordial_tiehi_vddl"]
    assert cell_table.names("converter", path) == ["cordial_lcmlc_x1"]
    assert cell_table.names("tap", path) == []


@pytest.mark.parametrize("text, message", [
    pytest.param(HEADER + ROWS + "cordial_tap_vddl  tap\n", r"table.txt:5: a row needs cell, kind and generator",
                 id="short_row"),
    pytest.param(HEADER + ROWS + "cordial_tap_vddl  tap  cordial_tap_vddl  extra\n",
                 "table.txt:5: a row needs cell, kind and generator", id="long_row"),
    pytest.param(HEADER + ROWS + "cordial_tap_vddl  well  cordial_tap_vddl\n",
                 "table.txt:5: kind 'well' is none of filler, tap, converter, tie", id="unknown_kind"),
    pytest.param(HEADER + ROWS + "cordial_lcmlc_x1  converter  converter\n",
                 "table.txt:5: cordial_lcmlc_x1 is listed twice", id="repeated_cell"),
    pytest.param(HEADER + "\n# no rows yet\n", "lists no cell", id="comments_only"),
    pytest.param("", "lists no cell", id="empty"),
])
def test_bad_table_fails(tmp_path, text, message):
    path = table(tmp_path, text)
    with pytest.raises(TableError, match=message):
        cell_table.read(path)
    result = subprocess.run([sys.executable, str(READER), "--table", str(path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert message.replace("\\", "") in result.stderr
    assert result.stdout == ""


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="cannot read the cell table .*missing.txt"):
        cell_table.read(tmp_path / "missing.txt")
    result = subprocess.run([sys.executable, str(READER), "--table", str(tmp_path / "missing.txt")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "cannot read the cell table" in result.stderr
    assert result.stdout == ""


def test_command_prints_names_of_a_kind():
    result = subprocess.run([sys.executable, str(READER), "--kind", "converter"], capture_output=True, text=True,
                            check=True)
    assert result.stdout.split() == cell_table.names("converter")


def test_library_cells_are_the_table_in_order():
    config = tomllib.loads((ROOT / "signoff" / "cordial.toml").read_text())
    assert config["library"]["cells"] == cell_table.names()
    assert {cell["name"] for cell in config["cell"]} == set(cell_table.names())


def test_converters_are_the_generator_variants():
    assert set(cell_table.names("converter")) == set(converter.VARIANTS)


def project_copy(tmp_path, rows=None):
    """The Makefile, block/config.mk and the reader with the project's table, or with rows instead."""
    for path in ("Makefile", "block/config.mk", "layout/cell_table.py", "cells/table.txt"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, tmp_path / path)
    if rows is not None:
        (tmp_path / "cells" / "table.txt").write_text(rows)
    return tmp_path


def make_cells(folder):
    return subprocess.run(["make", "-s", "-n", "-o", ".venv/bin/python", "cells"], cwd=folder,
                          capture_output=True, text=True)


def block_gds(folder):
    printer = f"include {folder}/block/config.mk\nprint:\n\t@echo $(ADDITIONAL_GDS)\n"
    return subprocess.run(["make", "-s", "-f", "-", "print", f"DESIGN_CONFIG={folder}/block/config.mk"],
                          input=printer, capture_output=True, text=True)


def test_make_cells_lists_every_cell_of_the_table():
    result = make_cells(ROOT)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines == [".venv/bin/python layout/build.py " + " ".join(cell_table.names()),
                     ".venv/bin/python layout/converter.py --cdl cells " + " ".join(cell_table.names("converter"))]


def test_make_follows_a_changed_table(tmp_path):
    folder = project_copy(tmp_path, HEADER + ROWS)
    lines = make_cells(folder).stdout.splitlines()
    assert lines == [".venv/bin/python layout/build.py cordial_fill_vddl_1 cordial_lcmlc_x1 cordial_tiehi_vddl",
                     ".venv/bin/python layout/converter.py --cdl cells cordial_lcmlc_x1"]


def test_make_stops_on_a_bad_table(tmp_path):
    folder = project_copy(tmp_path, HEADER + ROWS + "cordial_tap_vddl  tap\n")
    result = make_cells(folder)
    assert result.returncode != 0
    assert "a row needs cell, kind and generator" in result.stderr
    assert "the cell table cells/table.txt cannot be read" in result.stderr
    assert "layout/build.py" not in result.stdout


def test_block_reads_the_gds_of_every_cell_of_the_table(tmp_path):
    folder = project_copy(tmp_path)
    result = block_gds(folder)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == [f"{folder}/build/gds/{name}.gds" for name in cell_table.names()]

    (folder / "cells" / "table.txt").write_text(HEADER + ROWS)
    assert block_gds(folder).stdout.split() == [f"{folder}/build/gds/{name}.gds" for name in
                                                ("cordial_fill_vddl_1", "cordial_lcmlc_x1", "cordial_tiehi_vddl")]


def test_block_stops_on_a_bad_table(tmp_path):
    folder = project_copy(tmp_path, HEADER + ROWS + "cordial_tap_vddl  tap\n")
    result = block_gds(folder)
    assert result.returncode != 0
    assert "a row needs cell, kind and generator" in result.stderr
    assert "the cell table cells/table.txt cannot be read" in result.stderr
