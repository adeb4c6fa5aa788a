import subprocess
import sys
from pathlib import Path

import pytest

import cell_table

ROOT = Path(__file__).resolve().parents[1]
BASE = (ROOT / "tests" / "cases" / "views" / "specify.lib").read_text()


def write(tmp_path, text):
    lib = tmp_path / "case.lib"
    lib.write_text(text)
    out = tmp_path / "case.v"
    result = subprocess.run([sys.executable, str(ROOT / "char" / "verilog.py"), "--lib", str(lib),
                             "--out", str(out)], capture_output=True, text=True)
    return result, out


def test_specify_takes_first_transition_and_first_load(tmp_path):
    result, out = write(tmp_path, BASE)
    assert result.returncode == 0, result.stderr
    assert "        (A +=> Z) = (120.5, 210.8);" in out.read_text().splitlines()


def test_rise_and_fall_tables_keep_their_order(tmp_path):
    swapped = BASE.replace("cell_rise (", "cell_tmp (").replace("cell_fall (", "cell_rise (")
    swapped = swapped.replace("cell_tmp (", "cell_fall (")
    result, out = write(tmp_path, swapped)
    assert result.returncode == 0, result.stderr
    assert "        (A +=> Z) = (210.8, 120.5);" in out.read_text().splitlines()


@pytest.mark.parametrize("change, message", [
    (("cell_fall (delay_2x2)", "fall_transition (delay_2x2)"), "0 cell_fall tables"),
    (('"120.5, 131.25"', '"-1, 131.25"'), "cell_rise starts with -1"),
    (('"120.5, 131.25"', '"nan, 131.25"'), "cell_rise starts with nan"),
    (('"120.5, 131.25"', '"fast, 131.25"'), "cannot read the cell_rise table"),
    (('time_unit : "1ns"', 'time_unit : "1ps"'), "do not fit the 1ns timescale"),
])
def test_bad_tables_fail_with_no_file(tmp_path, change, message):
    result, out = write(tmp_path, BASE.replace(*change))
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def test_two_timing_groups_from_one_pin_fail(tmp_path):
    start = BASE.index("      timing () {")
    end = BASE.index("      }\n    }\n  }\n}")
    group = BASE[start:end] + "      }\n"
    result, out = write(tmp_path, BASE[:end] + "      }\n" + group + BASE[end + len("      }\n"):])
    assert result.returncode != 0
    assert "two timing groups from A" in result.stderr


def second_cell(text, name, rise, fall):
    start = text.index("  cell (case_shift) {")
    end = text.rindex("}")
    cell = text[start:end].replace("case_shift", name).replace('"120.5, 131.25"', f'"{rise}, 131.25"')
    return text[:end] + cell.replace('"210.75, 222"', f'"{fall}, 222"') + text[end:]


def test_each_cell_takes_its_own_delays_and_supplies(tmp_path):
    result, out = write(tmp_path, second_cell(BASE, "case_shift_x4", 60.25, 90.5))
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    modules = {block.split()[0]: block for block in text.split("module ")[1:]}
    assert list(modules) == ["case_shift", "case_shift_x4"]
    for name, delays in (("case_shift", "(120.5, 210.8)"), ("case_shift_x4", "(60.25, 90.5)")):
        lines = modules[name].splitlines()
        supplies = lines[lines.index("`ifdef USE_POWER_PINS") + 1:lines.index("`endif")]
        assert supplies == ["    inout wire VDD,", "    inout wire VDDL,", "    inout wire VSS,"]
        assert [line for line in lines if "=>" in line] == [f"        (A +=> Z) = {delays};"]
        assert lines.index("    specify") < lines.index("    endspecify")


# the committed model of every converter of the cell table, as make views writes it
def test_committed_models_of_every_converter():
    text = (ROOT / "verilog" / "cordial.v").read_text()
    modules = {block.split()[0]: block for block in text.split("module ")[1:]}
    assert set(cell_table.names()) <= set(modules)
    for name in cell_table.names("converter"):
        lines = modules[name].splitlines()
        assert lines[1:8] == ["`ifdef USE_POWER_PINS", "    inout wire VDD,", "    inout wire VDDL,",
                              "    inout wire VSS,", "`endif", "    input wire A,", "    output wire Z"], name
        assert "    assign Z = A;" in lines, name
        arcs = [line for line in lines if "=>" in line]
        assert len(arcs) == 1 and arcs[0].startswith("        (A +=> Z) = ("), name
