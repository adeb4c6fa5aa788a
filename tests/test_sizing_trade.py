import csv
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import ngspice_batch
import sizing_trade

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing_trade"
DATA = ROOT / "doc" / "data" / "sizing_trade.csv"

# the case waveforms are drawn at VDD 1.2 V and VDDL 0.23 V, with A crossing VDDL/2 0.5 ns into each edge
VDD = 1.2
VDDL = 0.23
CORNER = {"name": "tt_27C", "process": "tt", "vdd": VDD, "temp": 27.0, "vddl": VDDL}
VARIANT = {"scale": "chosen", "w_um": 0.3, "l_um": 0.39, "m": 2.0}


def wave(name):
    return sizing_trade.read_wave(CASES / name)


def figures(name):
    return sizing_trade.measure(wave(name), VDD, VDDL)


# waveform parsing and the swing judgement

def test_full_swing():
    found = figures("pass.txt")
    assert found["rise_delay"] == pytest.approx(40e-9, abs=1e-12)
    assert found["fall_delay"] == pytest.approx(120e-9, abs=1e-12)
    assert found["z_after_rise"] == pytest.approx(1.2)
    assert found["z_after_fall"] == pytest.approx(0.0, abs=1e-12)
    assert found["settled"] and found["passes"]


@pytest.mark.parametrize("name, passes, z_after_rise, z_after_fall", [
    ("fall_just_inside.txt", True, 1.2, 0.0239),
    ("fall_just_past.txt", False, 1.2, 0.0241),
    ("rise_just_past.txt", False, 1.1759, 0.0),
])
def test_swing_limit(name, passes, z_after_rise, z_after_fall):
    found = figures(name)
    assert found["z_after_rise"] == pytest.approx(z_after_rise, abs=1e-9)
    assert found["z_after_fall"] == pytest.approx(z_after_fall, abs=1e-9)
    assert found["passes"] is passes
    assert found["rise_delay"] == pytest.approx(40e-9, abs=1e-12)
    assert found["fall_delay"] == pytest.approx(120e-9, abs=1e-12)


def test_late_fall_keeps_its_delay_and_fails():
    found = figures("slow_fall.txt")
    assert found["fall_delay"] == pytest.approx(450e-9, abs=1e-12)
    assert found["z_after_fall"] == pytest.approx(1.2)
    assert not found["passes"]


def test_stuck_output_has_no_delay_and_fails():
    found = figures("no_fall.txt")
    assert found["rise_delay"] is None and found["fall_delay"] is None
    assert found["settled"] and not found["passes"]


def test_full_swing_that_has_not_settled_fails():
    with pytest.raises(sizing_trade.TradeError, match="has not settled"):
        figures("unsettled.txt")


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "line 21: not a number"),
    ("not_finite.txt", "line 31: not a finite number"),
    ("short_line.txt", "line 41: expected 3 numbers"),
    ("backwards.txt", "line 47: time 3.6185e-06 s does not follow 3.6205e-06 s"),
    ("truncated.txt", "must run from 0 s to 4e-06 s, found 0 s to 3.0425e-06 s"),
    ("other_columns.txt", "line 1: expected the columns time v(a) v(z)"),
    ("header_only.txt", "must run from 0 s to 4e-06 s, found no points"),
    ("empty.txt", "is empty"),
    ("absent.txt", "is missing, so ngspice wrote no waveform"),
])
def test_bad_waveform_fails(name, message):
    with pytest.raises(sizing_trade.TradeError, match=re.escape(message)):
        wave(name)


def test_crossing_direction_and_window():
    ramp = {"time": [0.0, 1.0, 2.0, 3.0], "z": [0.0, 1.0, 0.0, 1.0]}
    assert sizing_trade.crossing(ramp, "z", 0.5, True, 0.0, 3.0) == pytest.approx(0.5)
    assert sizing_trade.crossing(ramp, "z", 0.5, False, 0.0, 3.0) == pytest.approx(1.5)
    assert sizing_trade.crossing(ramp, "z", 0.5, True, 0.6, 3.0) == pytest.approx(2.5)
    assert sizing_trade.crossing(ramp, "z", 0.5, True, 0.6, 2.4) is None


# operating point in the log

def op_case(tmp_path, text):
    path = tmp_path / sizing_trade.LOG_FILE
    path.write_text(text)
    return path


def test_recorded_operating_point():
    values = sizing_trade.read_op(CASES / "op_log.txt")
    assert values == {"sizing_vdd_v": 1.2, "sizing_vddl_v": 0.23, "sizing_z_held_v": 4.683624e-08,
                      "sizing_iref_a": 1.059459e-07, "sizing_ivddl_a": 2.75355e-11, "sizing_ia_a": -5.3496e-12,
                      "sizing_ivss_a": -1.05968e-07}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("sizing_iref_a = 1.059459e-07", "sizing_iref_a = 1.0594x9e-07"),
     "sizing_iref_a is not a number: '1.0594x9e-07'"),
    (lambda text: text.replace("sizing_iref_a = 1.059459e-07", "sizing_iref_a = inf"),
     "sizing_iref_a is not finite"),
    (lambda text: re.sub(r"(?m)^sizing_iref_a = .*\n", "", text), "no line 'sizing_iref_a = number'"),
    (lambda text: text.replace("sizing_vddl_v = 2.300000e-01\n", "sizing_vddl_v = 2.300000e-01\n" * 2),
     "sizing_vddl_v is printed 2 times"),
    (lambda text: text[:text.index("sizing_z_held_v")], "no line 'sizing_z_held_v = number'"),
    (lambda text: "", "no line 'sizing_vdd_v = number'"),
])
def test_bad_operating_point_fails(tmp_path, change, message):
    path = op_case(tmp_path, change((CASES / "op_log.txt").read_text()))
    with pytest.raises(sizing_trade.TradeError, match=re.escape(message)):
        sizing_trade.read_op(path)


def run_folder(tmp_path, log_text, wave_name):
    (tmp_path / sizing_trade.LOG_FILE).write_text(log_text)
    if wave_name:
        shutil.copy(CASES / wave_name, tmp_path / sizing_trade.WAVE_FILE)
    return tmp_path


def test_run_result_combines_log_and_waveform(tmp_path):
    folder = run_folder(tmp_path, (CASES / "op_log.txt").read_text(), "pass.txt")
    row = sizing_trade.result(folder, CORNER, VARIANT)
    assert row["iref"] == 1.059459e-07
    assert row["passes"] and row["fall_delay"] == pytest.approx(120e-9, abs=1e-12)


@pytest.mark.parametrize("log_change, wave_name, message", [
    (lambda text: text, None, "is missing, so ngspice wrote no waveform"),
    (lambda text: text, "garbled.txt", "not a number"),
    (lambda text: text.replace("sizing_vddl_v = 2.300000e-01", "sizing_vddl_v = 1.900000e-01"), "pass.txt",
     "sizing_vddl_v is 0.19 V, the corner asks for 0.23 V"),
    (lambda text: text.replace("sizing_z_held_v = 4.683624e-08", "sizing_z_held_v = 6.0e-01"), "pass.txt",
     "Z is at 0.6 V with A held low"),
    (lambda text: text.replace("sizing_iref_a = 1.059459e-07", "sizing_iref_a = -1.0e-12")
     .replace("sizing_ivss_a = -1.05968e-07", "sizing_ivss_a = -2.11859e-11"), "pass.txt",
     "the VDD current with A held low is -1e-12 A"),
    # the recorded currents sum to 0.0859 pA, within 0.116 pA, and to 0.1165 pA with A moved by 0.0306 pA
    (lambda text: text.replace("sizing_ia_a = -5.34960e-12", "sizing_ia_a = -5.31900e-12"), "pass.txt",
     "A held low: the currents into the cell"),
])
def test_bad_run_gives_no_figure(tmp_path, log_change, wave_name, message):
    folder = run_folder(tmp_path, log_change((CASES / "op_log.txt").read_text()), wave_name)
    with pytest.raises(sizing_trade.TradeError, match=re.escape(message)):
        sizing_trade.result(folder, CORNER, VARIANT)


# least passing reference current

def rows_of(points):
    return [{"iref": iref, "passes": passes, "name": name} for name, (iref, passes) in points.items()]


def names(rows):
    return [row["name"] for row in rows]


@pytest.mark.parametrize("order", [1, -1])
def test_least_passing_in_either_order(order):
    points = {"high": (10e-9, True), "middle": (8e-9, True), "low": (6e-9, False), "lowest": (5e-9, False)}
    rows = sorted(rows_of(points), key=lambda row: row["iref"] * order)
    least, bracket, above = sizing_trade.least_passing(rows)
    assert least["name"] == "middle"
    assert bracket["name"] == "low"
    assert above == []


@pytest.mark.parametrize("order", [1, -1])
def test_failing_rows_above_the_least_are_reported(order):
    points = {"top": (20e-9, False), "high": (10e-9, True), "dip": (9e-9, False), "middle": (8e-9, True),
              "low": (6e-9, False)}
    rows = sorted(rows_of(points), key=lambda row: row["iref"] * order)
    least, bracket, above = sizing_trade.least_passing(rows)
    assert least["name"] == "middle"
    assert bracket["name"] == "low"
    assert names(above) == ["top", "dip"]


def test_every_row_passing_has_no_bracket():
    least, bracket, above = sizing_trade.least_passing(rows_of({"a": (3e-9, True), "b": (2e-9, True)}))
    assert least["name"] == "b" and bracket is None and above == []


def test_no_row_passing_has_no_least():
    least, bracket, above = sizing_trade.least_passing(rows_of({"a": (3e-9, False), "b": (2e-9, False)}))
    assert least is None and bracket is None and names(above) == ["a", "b"]


def test_equal_current_that_fails_counts_as_above():
    least, bracket, above = sizing_trade.least_passing(rows_of({"a": (3e-9, True), "b": (3e-9, False)}))
    assert least["name"] == "a" and bracket is None and names(above) == ["b"]


# variants of the schematic

def test_chosen_variant_is_the_schematic():
    schematic = sizing_trade.SCHEMATIC.read_text()
    w_um, l_um, multiplier = sizing_trade.chosen_size(schematic)
    chosen = sizing_trade.variants((w_um, l_um, multiplier))[0]
    assert chosen == {"scale": "chosen", "w_um": w_um, "l_um": l_um, "m": multiplier}
    assert sizing_trade.variant_text(schematic, chosen) == schematic


def test_variant_changes_mn1_only():
    schematic = sizing_trade.SCHEMATIC.read_text()
    variant = {"scale": "multiplier", "w_um": 0.45, "l_um": 0.52, "m": 0.1403}
    before, after = schematic.splitlines(), sizing_trade.variant_text(schematic, variant).splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after)
    assert len(changed) == 1
    assert changed[0][1] == "MN1 B AN VSS VSS sg13_lv_nmos w=0.45u l=0.52u m=0.1403"


def test_study_grid():
    sizes = sizing_trade.variants((0.45, 0.9, 1.0))
    keys = [(size["w_um"], size["l_um"], size["m"]) for size in sizes]
    assert len(keys) == len(set(keys)) == 66
    assert {(0.45, length, 1.0) for length in (0.6, 0.9, 1.2)} <= set(keys)
    assert {(width, 0.9, 1.0) for width in (0.15, 0.2, 0.4, 0.6)} <= set(keys)
    multipliers = sorted(size["m"] for size in sizes if size["scale"] == "multiplier")
    assert multipliers[0] == pytest.approx(1 / 2 ** 9, rel=1e-3)
    assert multipliers[-1] == pytest.approx(1 / 2 ** (1 / 6), rel=1e-3)


@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(r"(?m)^MN1 .*\n", "", text), "found 0"),
    (lambda text: re.sub(r"(?m)^(MN1 .*\n)", r"\1\1", text), "found 2"),
])
def test_schematic_without_one_mn1_fails(change, message):
    schematic = change(sizing_trade.SCHEMATIC.read_text())
    with pytest.raises(sizing_trade.TradeError, match=message):
        sizing_trade.chosen_size(schematic)


def test_size_off_the_schematic_grid_fails():
    variant = {"scale": "width", "w_um": 0.155, "l_um": 0.39, "m": 2.0}
    with pytest.raises(sizing_trade.TradeError, match="not on the 0.01 um grid"):
        sizing_trade.variant_text(sizing_trade.SCHEMATIC.read_text(), variant)


def test_corners_come_from_the_configuration(tmp_path):
    corners = sizing_trade.read_corners()
    assert [corner["name"] for corner in corners] == ["tt_27C", "ss_m40C"]
    assert [corner["process"] for corner in corners] == ["tt", "ss"]

    config = tmp_path / "cordial.toml"
    config.write_text('[[corner]]\nname = "tt_27C"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(sizing_trade.TradeError, match="needs process, vdd, temp and params.vddl"):
        sizing_trade.read_corners(config, ["tt_27C"])
    with pytest.raises(sizing_trade.TradeError, match="no \\[\\[corner\\]\\] named ss_m40C"):
        sizing_trade.read_corners(config, ["ss_m40C"])


# ngspice failures

def kit_folder(folder, deck=None, corner=CORNER, variant=VARIANT):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    schematic = sizing_trade.SCHEMATIC.read_text()
    sizing_trade.prepare(folder, schematic, sizing_trade.spiceinit_text(), corner, variant)
    if deck is not None:
        (folder / sizing_trade.DECK_FILE).write_text(deck)
    return folder


def test_ngspice_error_fails(tmp_path):
    deck = sizing_trade.deck_text(CORNER, VARIANT).replace("0 cordial_lcmlc_x1\nCload", "0 cordial_lcmlc_x9\nCload")
    assert "cordial_lcmlc_x9" in deck
    folder = kit_folder(tmp_path, deck)
    with pytest.raises(sizing_trade.TradeError, match="ngspice"):
        sizing_trade.run_ngspice(folder)


def test_run_without_transient_gives_no_figure(tmp_path):
    deck = re.sub(r"(?m)^(tran|wrdata) .*$", "", sizing_trade.deck_text(CORNER, VARIANT))
    folder = kit_folder(tmp_path, deck)
    sizing_trade.run_ngspice(folder)
    with pytest.raises(sizing_trade.TradeError, match="is missing, so ngspice wrote no waveform"):
        sizing_trade.result(folder, CORNER, VARIANT)


def test_run_without_operating_point_gives_no_figure(tmp_path):
    deck = re.sub(r"(?m)^(print|tran|wrdata) .*$", "", sizing_trade.deck_text(CORNER, VARIANT))
    folder = kit_folder(tmp_path, deck)
    sizing_trade.run_ngspice(folder)
    with pytest.raises(sizing_trade.TradeError, match="no line 'sizing_vdd_v = number'"):
        sizing_trade.result(folder, CORNER, VARIANT)


# the operating point of the chosen sizes at each corner, as the study runs it, without its transient
@pytest.mark.parametrize("name", ["tt_27C", "ss_m40C"])
def test_operating_point_of_each_corner_sums_to_zero(tmp_path, name):
    corner = {corner["name"]: corner for corner in sizing_trade.read_corners()}[name]
    deck = re.sub(r"(?m)^(tran|wrdata) .*$", "", sizing_trade.deck_text(corner, VARIANT))
    folder = kit_folder(tmp_path, deck, corner)
    sizing_trade.run_ngspice(folder)
    with pytest.raises(sizing_trade.TradeError, match="is missing, so ngspice wrote no waveform"):
        sizing_trade.result(folder, corner, VARIANT)


# the study's reference current against a second deck: a DC sweep of VDDL up to the corner's value
# on the schematic as drawn, A tied to VSS, the current read in the VDD supply at the last point

SECOND_DECK = """* reference current of cordial_lcmlc_x1 from a DC sweep of VDDL
.lib {models} mos_{process}
.temp {temp}
.include lcmlc_x1.spice
vsupply vdd 0 1.2
vlow vddl 0 0
xcell 0 z vdd vddl 0 cordial_lcmlc_x1
.dc vlow 0 {vddl} {step}
.control
run
let last = length(v(vddl)) - 1
let swept_vddl_v = v(vddl)[last]
let swept_iref_na = -i(vsupply)[last] * 1e9
print swept_vddl_v swept_iref_na
.endc
.end
"""


def test_reference_current_agrees_with_dc_sweep(tmp_path):
    corner = sizing_trade.read_corners()[0]
    schematic = sizing_trade.SCHEMATIC.read_text()
    chosen = sizing_trade.variants(sizing_trade.chosen_size(schematic))[0]
    folder = kit_folder(tmp_path / "study", corner=corner, variant=chosen)
    sizing_trade.run_ngspice(folder)
    row = sizing_trade.result(folder, corner, chosen)

    (tmp_path / "lcmlc_x1.spice").write_text(re.sub(r"(?m)^M", "XM", schematic))
    (tmp_path / ".spiceinit").write_text(sizing_trade.spiceinit_text())
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib")
    (tmp_path / "second.sp").write_text(SECOND_DECK.format(models=models, process=corner["process"],
                                                           temp=corner["temp"], vddl=corner["vddl"],
                                                           step=corner["vddl"] / 10))
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", "second.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    ngspice_batch.check_log(log, "second.sp")
    swept = dict(re.findall(r"(?m)^(swept_\w+) = (\S+)$", log))
    assert float(swept["swept_vddl_v"]) == pytest.approx(corner["vddl"], abs=1e-6)
    assert row["iref"] * 1e9 == pytest.approx(float(swept["swept_iref_na"]), rel=0.01)


# the committed study

def test_committed_study_is_consistent():
    lines = DATA.read_text().splitlines()
    assert lines[0].startswith("# generated by char/sizing_trade.py")
    assert sizing_trade.NOTE in lines[0]
    rows = list(csv.DictReader(lines[1:]))
    assert {row["corner"] for row in rows} == set(sizing_trade.CORNERS)
    for row in rows:
        vdd = float(row["vdd_v"])
        passes = (float(row["z_after_rise_v"]) > 0.98 * vdd and float(row["z_after_fall_v"]) < 0.02 * vdd)
        assert row["swing"] == ("pass" if passes else "fail"), row
