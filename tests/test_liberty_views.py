import functools
import importlib.util
import json
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tests" / "cases")]

import lef_cells  # noqa: E402

CASES = ROOT / "tests" / "cases" / "views"
TABLE = CASES / "table.txt"
RESULTS = ROOT / "tests" / "cases" / "characterise" / "results.json"
TIE_RESULTS = ROOT / "tests" / "cases" / "characterise" / "tie_results.json"
CORNERS = ("tt_27C", "ss_m40C")
ROW_CELLS = ("cordial_fill_vddl_1", "cordial_tap_vddl")
CONVERTERS = ("cordial_lcmlc_x1", "cordial_lcmlc_x4", "cordial_cmlc_x1")
TIE = "cordial_tiehi_vddl"
CELLS = ("cordial_fill_vddl_1", "cordial_tap_vddl", "cordial_lcmlc_x1", TIE, "cordial_lcmlc_x4", "cordial_cmlc_x1")
SITES = {"cordial_fill_vddl_1": 1, "cordial_tap_vddl": 4, "cordial_lcmlc_x1": 25, TIE: 5, "cordial_lcmlc_x4": 36,
         "cordial_cmlc_x1": 25}
SIGNALS = {"cordial_lcmlc_x1": ("A", "Z"), "cordial_lcmlc_x4": ("A", "Z"), "cordial_cmlc_x1": ("A", "Z"), TIE: ("Y",)}
PIN_BOXES = ((0.86, 1.30, 1.10, 2.20), (1.34, 1.30, 1.58, 2.20), (1.82, 1.30, 2.06, 2.20))

# each converter's case results are those of results.json times its own factor, so that a cell
# that took another's figures is seen
SCALES = {"cordial_lcmlc_x1": 1, "cordial_lcmlc_x4": 0.5, "cordial_cmlc_x1": 0.8}
SCALED = ("cell_rise_ns", "cell_fall_ns", "rise_transition_ns", "fall_transition_ns", "rise_power_fj",
          "fall_power_fj", "rise_capacitance_ff", "fall_capacitance_ff")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def run(*command):
    return subprocess.run(command, capture_output=True, text=True)


def draw(folder, name, sites=None, width=None, height=lef_cells.ROW_HEIGHT, signals=None, boundary=True,
         supplies=("VSS", "VDD", "VDDL")):
    """A case layout of name on the row template, with its signal pins on Metal1."""
    folder.mkdir(parents=True, exist_ok=True)
    layout, cell = lef_cells.row_cell(name, sites=SITES[name] if sites is None else sites, width=width,
                                      height=height, boundary=boundary, supplies=supplies)
    for pin, corners in zip(SIGNALS.get(name, ()) if signals is None else signals, PIN_BOXES):
        lef_cells.add_pin(layout, cell, "Metal1", pin, lef_cells.box(*corners))
    return lef_cells.write(layout, folder)


def layouts(folder, **changes):
    """The GDS of every case cell in table order, each drawn with its own changes."""
    return [draw(folder, name, **changes.get(name, {})) for name in CELLS]


def case_results(cell):
    data = json.loads(RESULTS.read_text())
    scale = SCALES[cell]
    for key in SCALED:
        value = data[key]
        data[key] = [[number * scale for number in row] for row in value] if isinstance(value, list) else value * scale
    data["leakage_pw"] = {state: watts * scale for state, watts in data["leakage_pw"].items()}
    data["cell"] = cell
    return data


def characterised(config, folder, change=None, tie_change=None):
    """The case's characterisation results at every corner of config, as char/characterise.py and
    char/characterise_tie.py write them."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        corners = tomllib.loads((CASES / config).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError):
        return folder
    for corner in corners:
        for cell in CONVERTERS + (TIE,):
            data = case_results(cell) if cell in CONVERTERS else json.loads(TIE_RESULTS.read_text())
            data |= {key: corner[key] for key in ("process", "vdd", "temp")} | {"corner": corner["name"]}
            data["vddl"] = corner["params"].get("vddl")
            text = json.dumps(data)
            if cell in CONVERTERS and change:
                text = change(cell, corner["name"], text)
            if cell == TIE and tie_change:
                text = tie_change(corner["name"], text)
            if text is not None:
                (folder / f"{cell}_{corner['name']}.json").write_text(text)
    return folder


def write_liberty(config, gds, out, change=None, tie_change=None, table=TABLE):
    char = characterised(config, out.parent / f"{out.name}_char", change, tie_change)
    return run(sys.executable, str(ROOT / "char" / "lib_writer.py"), "--config", str(CASES / config),
               "--gds", *map(str, gds), "--table", str(table), "--char", str(char), "--out", str(out))


def write_verilog(lib, out):
    return run(sys.executable, str(ROOT / "char" / "verilog.py"), "--lib", str(lib), "--out", str(out))


@functools.cache
def verilog_module():
    spec = importlib.util.spec_from_file_location("cordial_char_verilog", ROOT / "char" / "verilog.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read(path):
    return verilog_module().read_liberty(path)


def iverilog(tmp_path, *sources, defines=()):
    flags = [f"-D{define}" for define in defines]
    program = tmp_path / "sim.vvp"
    result = run(tool("iverilog"), "-g2012", *flags, "-o", str(program), *map(str, sources))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "warning" not in (result.stdout + result.stderr).lower(), result.stdout + result.stderr
    return program


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return layouts(tmp_path_factory.mktemp("gds"))


@pytest.fixture(scope="module")
def written(tmp_path_factory, gds):
    out = tmp_path_factory.mktemp("lib")
    result = write_liberty("corners.toml", gds, out)
    assert result.returncode == 0, result.stderr
    return out


def area(name):
    return SITES[name] * lef_cells.SITE_WIDTH * lef_cells.ROW_HEIGHT


# liberty writer

def test_one_file_per_corner(written):
    assert sorted(path.name for path in written.iterdir()) == sorted(f"cordial_{name}.lib" for name in CORNERS)
    for name in CORNERS:
        first = (written / f"cordial_{name}.lib").read_text().splitlines()[0]
        assert "Generated by char/lib_writer.py" in first
        assert "Do not edit" in first


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_liberty(written, corner, tmp_path):
    library = f"cordial_{corner}"
    script = tmp_path / "read.tcl"
    lines = [f"read_liberty {written / (library + '.lib')}"]
    lines += [f"report_lib_cell {library}/{cell}" for cell in CELLS]
    script.write_text("\n".join(lines) + "\n")

    result = run(tool("sta"), "-no_init", "-no_splash", "-exit", str(script))
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "warning" not in output.lower(), output
    assert "error" not in output.lower(), output
    for cell in CELLS:
        assert f"Cell {cell}" in output
    assert output.count(" VDDL power") == len(CELLS), output
    assert output.count(" VSS ground") == len(CELLS), output
    assert output.count(" A input") == len(CONVERTERS), output
    assert output.count(" Z output function=A") == len(CONVERTERS), output
    assert " Y output function=1" in output, output


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads_liberty(written, corner):
    path = written / f"cordial_{corner}.lib"
    result = run(tool("yosys"), "-p", f"read_liberty -lib {path}")
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "warning" not in output.lower(), output
    assert "error" not in output.lower(), output
    assert f"Imported {len(CELLS)} cell types" in output, output


@pytest.mark.parametrize("corner", CORNERS)
def test_row_cells(written, corner):
    library = read(written / f"cordial_{corner}.lib")
    assert library.args == [f"cordial_{corner}"]
    assert [cell.args[0] for cell in library.get_groups("cell")] == list(CELLS)

    for name in ROW_CELLS:
        cell = library.get_group("cell", name)
        assert float(cell["area"]) == pytest.approx(area(name), rel=1e-12)
        assert float(cell["cell_leakage_power"]) == 0
        assert cell["dont_touch"] == "true"
        assert cell["dont_use"] == "true"
        assert cell.get("is_filler_cell") == ("true" if name == "cordial_fill_vddl_1" else None)
        assert cell.get("is_level_shifter") is None
        assert cell.get_groups("pin") == []
        supplies = [(group.args[0], group["voltage_name"], group["pg_type"]) for group in cell.get_groups("pg_pin")]
        assert supplies == [
            ("VDD", "VDD", "primary_power"),
            ("VDDL", "VDDL", "primary_power"),
            ("VSS", "VSS", "primary_ground"),
        ]


# the area is the width of the prBoundary times the row height, written exactly
@pytest.mark.parametrize("corner", CORNERS)
def test_areas_from_the_layouts(written, corner):
    library = read(written / f"cordial_{corner}.lib")
    areas = {cell.args[0]: str(cell["area"]) for cell in library.get_groups("cell")}
    assert areas == {"cordial_fill_vddl_1": "1.8144", "cordial_tap_vddl": "7.2576", "cordial_lcmlc_x1": "45.36",
                     TIE: "9.072", "cordial_lcmlc_x4": "65.3184", "cordial_cmlc_x1": "45.36"}


@pytest.mark.parametrize("name", CONVERTERS)
@pytest.mark.parametrize("corner", CORNERS)
def test_converter(written, corner, name):
    cell = read(written / f"cordial_{corner}.lib").get_group("cell", name)
    assert float(cell["area"]) == pytest.approx(area(name), rel=1e-12)
    assert cell["dont_use"] == "true"
    assert cell["is_level_shifter"] == "true"
    assert cell["level_shifter_type"] == "LH"
    assert cell.get_attributes("input_voltage_range") == [pytest.approx([0.40, 0.60])]
    assert cell.get_attributes("output_voltage_range") == [pytest.approx([1.2, 1.2])]
    supplies = [(group.args[0], group["voltage_name"], group["pg_type"]) for group in cell.get_groups("pg_pin")]
    assert supplies == [
        ("VDD", "VDD", "primary_power"),
        ("VDDL", "VDDL", "primary_power"),
        ("VSS", "VSS", "primary_ground"),
    ]
    assert [pin.args[0] for pin in cell.get_groups("pin")] == ["A", "Z"]

    data = cell.get_group("pin", "A")
    assert data["direction"] == "input"
    assert data["related_power_pin"] == "VDDL"
    assert data["related_ground_pin"] == "VSS"
    assert data["input_signal_level"] == "VDDL"
    assert data["level_shifter_data_pin"] == "true"

    output = cell.get_group("pin", "Z")
    assert output["direction"] == "output"
    assert output["function"].value == "A"
    assert output["related_power_pin"] == "VDD"
    assert output["related_ground_pin"] == "VSS"
    assert output["power_down_function"].value == "!VDD + VSS"

    # the case's results: the greater input capacitance, and the mean of the two leakage states
    results = case_results(name)
    assert float(data["capacitance"]) == pytest.approx(results["rise_capacitance_ff"] / 1000, abs=1e-7)
    assert float(data["capacitance"]) > float(data["fall_capacitance"])
    assert float(data["rise_capacitance"]) == pytest.approx(results["rise_capacitance_ff"] / 1000, abs=1e-7)
    assert float(data["fall_capacitance"]) == pytest.approx(results["fall_capacitance_ff"] / 1000, abs=1e-7)
    leakage = {group["when"].value: float(group["value"]) for group in cell.get_groups("leakage_power")}
    assert leakage == pytest.approx(results["leakage_pw"], abs=1e-4)
    assert float(cell["cell_leakage_power"]) == pytest.approx(sum(leakage.values()) / 2, abs=1e-4)
    assert float(output["max_capacitance"]) == pytest.approx(0.1)

    timing = output.get_group("timing")
    assert timing["related_pin"].value == "A"
    assert timing["timing_sense"] == "positive_unate"
    assert timing["timing_type"] == "combinational"
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        group = timing.get_group(table)
        assert group.args == ["cordial_delay"]
        for row, expected in zip(group.get_array("values").tolist(), results[f"{table}_ns"], strict=True):
            assert row == pytest.approx(expected, abs=1e-4), table
    power = output.get_group("internal_power")
    assert power["related_pin"].value == "A"
    for table in ("rise_power", "fall_power"):
        group = power.get_group(table)
        assert group.args == ["cordial_energy"]
        for row, expected in zip(group.get_array("values").tolist(), results[f"{table}_fj"], strict=True):
            assert row == pytest.approx([value / 1000 for value in expected], abs=1e-7), table


@pytest.mark.parametrize("corner", CORNERS)
def test_tie(written, corner):
    cell = read(written / f"cordial_{corner}.lib").get_group("cell", TIE)
    assert float(cell["area"]) == pytest.approx(area(TIE), rel=1e-12)
    assert float(cell["cell_leakage_power"]) == pytest.approx(json.loads(TIE_RESULTS.read_text())["leakage_pw"],
                                                              abs=1e-4)
    assert cell["dont_touch"] == "true"
    assert cell["dont_use"] == "true"
    assert cell.get("is_level_shifter") is None
    supplies = [(group.args[0], group["voltage_name"], group["pg_type"]) for group in cell.get_groups("pg_pin")]
    assert supplies == [
        ("VDD", "VDD", "primary_power"),
        ("VDDL", "VDDL", "primary_power"),
        ("VSS", "VSS", "primary_ground"),
    ]
    assert [pin.args[0] for pin in cell.get_groups("pin")] == ["Y"]
    output = cell.get_group("pin", "Y")
    assert output["direction"] == "output"
    assert output["function"].value == "1"
    assert output["related_power_pin"] == "VDDL"
    assert output["related_ground_pin"] == "VSS"
    assert output.get_groups("timing") == []


@pytest.mark.parametrize("corner", CORNERS)
def test_templates(written, corner):
    library = read(written / f"cordial_{corner}.lib")
    for kind, name, transition in (("lu_table_template", "cordial_delay", "input_net_transition"),
                                   ("power_lut_template", "cordial_energy", "input_transition_time")):
        template = library.get_group(kind, name)
        assert template["variable_1"] == transition
        assert template["variable_2"] == "total_output_net_capacitance"
        assert template.get_array("index_1").tolist() == [[1, 3, 10, 30, 100, 300, 1000]]
        assert template.get_array("index_2").tolist() == [[0, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1]]
    thresholds = {key: float(library[key]) for key in (
        "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
        "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")}
    assert thresholds == {key: 50 if "put" in key else 20 if "lower" in key else 80 for key in thresholds}


def test_each_corner_has_its_own_supplies(gds, tmp_path):
    result = write_liberty("corners_split.toml", gds, tmp_path)
    assert result.returncode == 0, result.stderr

    expected = {"tt_27C": ("tt", 1.2, 0.38, 27), "ss_m40C": ("ss", 1.08, 0.46, -40)}
    for name, (process, vdd, vddl, temp) in expected.items():
        library = read(tmp_path / f"cordial_{name}.lib")
        voltages = {entry[0]: float(entry[1]) for entry in library.get_attributes("voltage_map")}
        assert voltages == {"VDD": vdd, "VDDL": vddl, "VSS": 0.0}
        assert float(library["nom_voltage"]) == vdd
        assert float(library["nom_temperature"]) == temp
        conditions = library.get_group("operating_conditions", f"cordial_{name}")
        assert conditions["process_corner"].value == process
        assert float(conditions["temperature"]) == temp
        assert float(conditions["voltage"]) == vdd
        assert library["default_operating_conditions"] == f"cordial_{name}"
        for unit, value in (("time_unit", "1ns"), ("voltage_unit", "1V"),
                            ("current_unit", "1uA"), ("leakage_power_unit", "1pW")):
            assert library[unit].value == value
        assert library.get_attributes("capacitive_load_unit") == [[1, "pf"]]

        for cell in CONVERTERS:
            converter = library.get_group("cell", cell)
            assert converter.get_attributes("input_voltage_range") == [pytest.approx([vddl, vddl + 0.20])]
            assert converter.get_attributes("output_voltage_range") == [pytest.approx([vdd, vdd])]


def test_vddl_just_inside_its_limits(gds, tmp_path):
    result = write_liberty("corners_vddl_inside.toml", gds, tmp_path)
    assert result.returncode == 0, result.stderr
    assert len(list(tmp_path.iterdir())) == 2


def test_cells_follow_the_table(gds, tmp_path):
    table = tmp_path / "table.txt"
    table.write_text("cordial_fill_vddl_1 filler cordial_fill_vddl_1\n"
                     "cordial_lcmlc_x4 converter converter\n"
                     "cordial_cmlc_x1 converter converter\n"
                     "cordial_tap_vddl tap cordial_tap_vddl\n"
                     "cordial_tiehi_vddl tie cordial_tiehi_vddl\n")
    out = tmp_path / "lib"
    result = write_liberty("corners.toml", [path for path in gds if path.stem != "cordial_lcmlc_x1"], out,
                           table=table)
    assert result.returncode == 0, result.stderr
    library = read(out / "cordial_tt_27C.lib")
    assert [cell.args[0] for cell in library.get_groups("cell")] == [
        "cordial_fill_vddl_1", "cordial_lcmlc_x4", "cordial_cmlc_x1", "cordial_tap_vddl", TIE]
    assert library.get_group("cell", "cordial_lcmlc_x4")["is_level_shifter"] == "true"


@pytest.mark.parametrize("config, reason", [
    ("corners_none.toml", "no [[corner]] table"),
    ("corners_no_vddl.toml", "corner ss_m40C: no params.vddl"),
    ("corners_vddl_zero.toml", "not between 0 and vdd"),
    ("corners_vddl_at_vdd.toml", "not between 0 and vdd"),
    ("corners_garbled.toml", "corners_garbled.toml: "),
    ("corners_missing.toml", "No such file"),
])
def test_liberty_writer_fails_on_corners(gds, config, reason, tmp_path):
    out = tmp_path / "lib"
    result = write_liberty(config, gds, out)
    assert result.returncode != 0
    assert result.stderr.startswith("lib_writer.py: error: "), result.stderr
    assert reason in result.stderr, result.stderr
    assert not out.exists()


def garbled(folder, name):
    path = draw(folder, name)
    path.write_bytes(path.read_bytes()[:200])
    return path


# the width must be a whole number of 0.48 um sites and the height exactly 3.78 um
@pytest.mark.parametrize("changes, passes, reason", [
    ({"cordial_lcmlc_x4": {"width": 17.28}}, True, None),
    ({"cordial_lcmlc_x4": {"width": 17.281}}, False, "width 17.281 um is not a multiple of 0.48 um"),
    ({"cordial_lcmlc_x4": {"width": 17.279}}, False, "width 17.279 um is not a multiple of 0.48 um"),
    ({"cordial_tap_vddl": {"height": 3.781}}, False, "height 3.781 um is not 3.78 um"),
    ({"cordial_tap_vddl": {"height": 3.779}}, False, "height 3.779 um is not 3.78 um"),
])
def test_boundary_limits(changes, passes, reason, tmp_path):
    out = tmp_path / "lib"
    result = write_liberty("corners.toml", layouts(tmp_path / "gds", **changes), out)
    if passes:
        assert result.returncode == 0, result.stderr
        assert str(read(out / "cordial_tt_27C.lib").get_group("cell", "cordial_lcmlc_x4")["area"]) == "65.3184"
    else:
        assert result.returncode != 0
        assert reason in result.stderr, result.stderr
        assert not out.exists()


def without(gds, name):
    return [path for path in gds if path.stem != name]


@pytest.mark.parametrize("layout, reason", [
    (lambda folder, gds: without(gds, "cordial_tap_vddl"), "no GDS of cordial_tap_vddl is given"),
    (lambda folder, gds: without(gds, "cordial_cmlc_x1"), "no GDS of cordial_cmlc_x1 is given"),
    (lambda folder, gds: without(gds, TIE), f"no GDS of {TIE} is given"),
    (lambda folder, gds: without(gds, "cordial_tap_vddl") + [draw(folder, "cordial_tap_vddl", boundary=False)],
     "no prBoundary (189/4) shape"),
    (lambda folder, gds: without(gds, "cordial_tap_vddl") + [draw(folder, "cordial_tap_vddl", supplies=("VSS", "VDD"))],
     "the layout of cordial_tap_vddl lacks pins ['VDDL']"),
    (lambda folder, gds: without(gds, "cordial_lcmlc_x4") + [draw(folder, "cordial_lcmlc_x4", signals=("A",))],
     "the layout of cordial_lcmlc_x4 lacks pins ['Z']"),
    (lambda folder, gds: without(gds, TIE) + [draw(folder, TIE, signals=())], f"the layout of {TIE} lacks pins ['Y']"),
    (lambda folder, gds: without(gds, "cordial_cmlc_x1") + [draw(folder, "cordial_cmlc_x1", signals=("A", "Z", "B"))],
     "the layout of cordial_cmlc_x1 has pins ['B'], which its Liberty cell does not list"),
    (lambda folder, gds: without(gds, "cordial_fill_vddl_1") + [draw(folder, "cordial_fill_vddl_1", signals=("A",))],
     "the layout of cordial_fill_vddl_1 has pins ['A'], which its Liberty cell does not list"),
    (lambda folder, gds: without(gds, TIE) + [garbled(folder, TIE)], "cannot read GDS"),
    (lambda folder, gds: gds + [folder / "cordial_spare_lc.gds"], "cordial_spare_lc.gds: no such GDS file"),
    (lambda folder, gds: gds + [gds[2]], "cordial_lcmlc_x1 is also in an earlier GDS"),
    (lambda folder, gds: gds + [draw(folder / "stray", "cordial_fill_vddl_1", sites=2).rename(
        folder / "cordial_spare_lc.gds")], "no cell named cordial_spare_lc"),
])
def test_liberty_writer_fails_on_layouts(gds, layout, reason, tmp_path):
    out = tmp_path / "lib"
    result = write_liberty("corners.toml", layout(tmp_path / "spoilt", gds), out)
    assert result.returncode != 0
    assert result.stderr.startswith("lib_writer.py: error: "), result.stderr
    assert reason in result.stderr, result.stderr
    assert not out.exists()


def test_layout_of_a_cell_not_in_the_table_fails(gds, tmp_path):
    table = tmp_path / "table.txt"
    table.write_text("".join(line + "\n" for line in TABLE.read_text().splitlines() if "cordial_cmlc_x1 " not in line))
    out = tmp_path / "lib"
    result = write_liberty("corners.toml", gds, out, table=table)
    assert result.returncode != 0
    assert "the GDS of cordial_cmlc_x1 is given, but the cell table" in result.stderr, result.stderr
    assert not out.exists()


@pytest.mark.parametrize("text, reason", [
    (None, "cannot read the cell table"),
    ("cordial_fill_vddl_1 spacer cordial_fill_vddl_1\n", "kind 'spacer' is none of filler, tap, converter, tie"),
    ("cordial_fill_vddl_1 filler\n", "a row needs cell, kind and generator"),
])
def test_garbled_table_fails(gds, text, reason, tmp_path):
    table = tmp_path / "table.txt"
    if text is not None:
        table.write_text(text)
    out = tmp_path / "lib"
    result = write_liberty("corners.toml", gds, out, table=table)
    assert result.returncode != 0
    assert reason in result.stderr, result.stderr
    assert not out.exists()


def spoil_ss(cell, change):
    return lambda name, corner, text: change(text) if name == cell and corner == "ss_m40C" else text


# each change leaves the tt_27C results as they are and spoils those of one converter at ss_m40C
@pytest.mark.parametrize("cell, change, reason", [
    ("cordial_lcmlc_x1", lambda text: None,
     "cordial_lcmlc_x1_ss_m40C.json is missing, so cordial_lcmlc_x1 has not been characterised at ss_m40C"),
    ("cordial_lcmlc_x4", lambda text: None,
     "cordial_lcmlc_x4_ss_m40C.json is missing, so cordial_lcmlc_x4 has not been characterised at ss_m40C"),
    ("cordial_cmlc_x1", lambda text: text[:-40], "cordial_cmlc_x1_ss_m40C.json: Expecting"),
    ("cordial_lcmlc_x1", lambda text: text.replace('"vddl": 0.4', '"vddl": 0.39'),
     "characterised at vddl 0.39, the corner has 0.4"),
    ("cordial_lcmlc_x4", lambda text: text.replace('"cell_fall_ns"', '"cell_fall"'), "expected the keys"),
    ("cordial_lcmlc_x1", lambda text: text.replace("230.87666354565138", "NaN"),
     "cell_fall_ns[0][0] is not a finite number"),
    ("cordial_cmlc_x1", lambda text: text.replace('"cell": "cordial_cmlc_x1"', '"cell": "cordial_lcmlc_x1"'),
     "holds cordial_lcmlc_x1 at ss_m40C (ss), not cordial_cmlc_x1 at ss_m40C (ss)"),
])
def test_liberty_writer_fails_on_characterisation(gds, cell, change, reason, tmp_path):
    out = tmp_path / "lib"
    result = write_liberty("corners.toml", gds, out, spoil_ss(cell, change))
    assert result.returncode != 0
    assert result.stderr.startswith("lib_writer.py: error: "), result.stderr
    assert reason in result.stderr, result.stderr
    assert not out.exists()


def other_index(key, values):
    def change(text):
        data = json.loads(text)
        data[key] = values
        return json.dumps(data)
    return change


# the templates are common, so every converter must have the indices of the first, in both orders
@pytest.mark.parametrize("cell, key, values, reason", [
    ("cordial_lcmlc_x4", "loads_ff", [0, 5, 10, 20, 40, 70, 150],
     "cordial_lcmlc_x4 at ss_m40C has loads_ff 0, 5, 10, 20, 40, 70, 150, cordial_lcmlc_x1 has 0, 5, 10, 20, 40, 70, 100"),
    ("cordial_lcmlc_x1", "loads_ff", [0, 5, 10, 20, 40, 70, 150],
     "cordial_lcmlc_x4 at ss_m40C has loads_ff 0, 5, 10, 20, 40, 70, 100, cordial_lcmlc_x1 has 0, 5, 10, 20, 40, 70, 150"),
    ("cordial_cmlc_x1", "slews_ns", [1, 3, 10, 30, 100, 300, 1001],
     "cordial_cmlc_x1 at ss_m40C has slews_ns 1, 3, 10, 30, 100, 300, 1001, cordial_lcmlc_x1 has 1, 3, 10, 30, 100, 300, 1000"),
])
def test_converters_with_other_indices_fail(gds, cell, key, values, reason, tmp_path):
    out = tmp_path / "lib"
    result = write_liberty("corners.toml", gds, out, spoil_ss(cell, other_index(key, values)))
    assert result.returncode != 0
    assert reason in result.stderr, result.stderr
    assert not out.exists()


# each change spoils the tie's results at ss_m40C only
@pytest.mark.parametrize("change, reason", [
    (lambda text: None, "cordial_tiehi_vddl_ss_m40C.json is missing, so cordial_tiehi_vddl has not been characterised"),
    (lambda text: text.replace('"vddl": 0.4', '"vddl": 0.39'), "characterised at vddl 0.39, the corner has 0.4"),
    (lambda text: text.replace('"y_v"', '"y"'), "expected the keys"),
    (lambda text: text.replace("9.376176179700002", "-1"), "leakage_pw is -1.0, not positive"),
    (lambda text: text.replace("9.376176179700002", "NaN"), "leakage_pw is not a finite number"),
])
def test_liberty_writer_fails_on_tie_characterisation(gds, change, reason, tmp_path):
    out = tmp_path / "lib"
    result = write_liberty("corners.toml", gds, out,
                           tie_change=lambda corner, text: change(text) if corner == "ss_m40C" else text)
    assert result.returncode != 0
    assert result.stderr.startswith("lib_writer.py: error: "), result.stderr
    assert reason in result.stderr, result.stderr
    assert not out.exists()


# verilog writer

def test_verilog_of_library(written, tmp_path):
    verilog = tmp_path / "cordial.v"
    result = write_verilog(written / "cordial_tt_27C.lib", verilog)
    assert result.returncode == 0, result.stderr

    text = verilog.read_text()
    lines = text.splitlines()
    assert "Generated by char/verilog.py" in lines[0]
    assert "`timescale 1ns/1ps" in lines
    assert lines.count("`celldefine") == len(CELLS)
    assert lines.count("`endcelldefine") == len(CELLS)
    assert [line.split()[1] for line in lines if line.startswith("module ")] == list(CELLS)
    assert [line for line in lines if "assign" in line] == ["    assign Z = A;", "    assign Y = 1'b1;",
                                                            "    assign Z = A;", "    assign Z = A;"]
    # each converter has the one arc, with the first delays of its own tables
    arcs = [line for line in lines if "=>" in line]
    expected = [case_results(name) for name in CONVERTERS]
    assert arcs == [f"        (A +=> Z) = ({data['cell_rise_ns'][0][0]:.4g}, {data['cell_fall_ns'][0][0]:.4g});"
                    for data in expected], arcs

    iverilog(tmp_path, verilog)
    iverilog(tmp_path, verilog, defines=["USE_POWER_PINS"])
    iverilog(tmp_path, verilog, CASES / "row_cells_tb.v")
    iverilog(tmp_path, verilog, CASES / "row_cells_tb.v", defines=["USE_POWER_PINS"])
    for defines in ((), ("USE_POWER_PINS",)):
        program = iverilog(tmp_path, verilog, CASES / "converters_tb.v", defines=defines)
        result = run(tool("vvp"), "-n", str(program))
        assert "converters_tb pass" in result.stdout, result.stdout + result.stderr
        program = iverilog(tmp_path, verilog, CASES / "tiehi_vddl_tb.v", defines=defines)
        result = run(tool("vvp"), "-n", str(program))
        assert "tiehi_vddl_tb pass" in result.stdout, result.stdout + result.stderr


def test_verilog_buffer_and_constant(tmp_path):
    buffer = tmp_path / "buffer.v"
    tie = tmp_path / "tie_one.v"
    assert write_verilog(CASES / "buffer.lib", buffer).returncode == 0
    assert write_verilog(CASES / "tie_one.lib", tie).returncode == 0

    assert "    assign Z = A;" in buffer.read_text().splitlines()
    assert "        (A +=> Z) = (0.05, 0.06);" in buffer.read_text().splitlines()
    assert "    assign Y = 1'b1;" in tie.read_text().splitlines()

    for defines in ((), ("USE_POWER_PINS",)):
        iverilog(tmp_path, buffer, tie, defines=defines)
    program = iverilog(tmp_path, buffer, tie, CASES / "buffer_tb.v")
    result = run(tool("vvp"), "-n", str(program))
    assert "buffer_tb pass" in result.stdout, result.stdout + result.stderr


def test_verilog_logic_functions(tmp_path):
    verilog = tmp_path / "logic.v"
    assert write_verilog(CASES / "logic.lib", verilog).returncode == 0
    lines = verilog.read_text().splitlines()
    assert "    assign Y = 1'b0;" in lines
    assert lines.count("    assign Z = ~A;") == 2

    iverilog(tmp_path, verilog, defines=["USE_POWER_PINS"])
    program = iverilog(tmp_path, verilog, CASES / "logic_tb.v")
    result = run(tool("vvp"), "-n", str(program))
    assert "logic_tb pass" in result.stdout, result.stdout + result.stderr


@pytest.mark.parametrize("case, reason", [
    ("garbled.lib", "Error on line"),
    ("unknown_function.lib", "cannot parse function 'A @ B'"),
    ("function_unknown_pin.lib", "function names C, which is not an input pin"),
    ("output_no_function.lib", "pin Z: no function"),
    ("missing.lib", "No such file"),
])
def test_verilog_writer_fails(case, reason, tmp_path):
    out = tmp_path / "out.v"
    result = write_verilog(CASES / case, out)
    assert result.returncode != 0
    assert result.stderr.startswith("verilog.py: error: "), result.stderr
    assert reason in result.stderr, result.stderr
    assert not out.exists()
