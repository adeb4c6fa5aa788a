import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import cell_table
import characterise

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"

# the case waveforms are drawn for VDD 1.2 V and VDDL 0.4 V, an edge of 3 ns slew (a 5 ns ramp) and a
# settling step of 1 us, so A crosses 0.2 V at 25 ns and the run ends at 1030 ns; Z passes 20%, 50%
# and 80% of VDD at 102, 105 and 108 ns
CORNER = {"name": "tt_27C", "process": "tt", "vdd": 1.2, "temp": 27.0, "vddl": 0.4}
CELL = "cordial_lcmlc_x1"
SLEW = 3e-9
STEP = 1e-6
LOAD = 10e-15
END = 1030e-9


def case_run(edge, step=STEP):
    return characterise.edge_run("edge", edge, SLEW, LOAD, step, STEP, CORNER["vdd"])


def wave(name, end=END):
    return characterise.read_wave(CASES / name, end)


def with_lines(tmp_path, change, name="rise.txt"):
    lines = (CASES / name).read_text().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(change(lines)) + "\n")
    return path


# edge timing and decks

def test_edge_timing_follows_signoff():
    timing = characterise.edge_timing(SLEW, STEP)
    assert timing["ramp"] == pytest.approx(5e-9)
    assert timing["cross"] == pytest.approx(25e-9)
    assert timing["end"] == pytest.approx(END)
    assert timing["longest"] == pytest.approx((END - 20e-9) / 20)


@pytest.mark.parametrize("edge, word, old, new", [("rise", "rising", 0, 0.4), ("fall", "falling", 0.4, 0)])
def test_edge_deck(edge, word, old, new):
    run = case_run(edge)
    assert characterise.edge_points(run, CORNER) == [(0, old), (pytest.approx(22.5e-9), old),
                                                    (pytest.approx(27.5e-9), new), (1000, new)]
    deck = characterise.edge_deck(CELL, run, CORNER, Path("/cell.spice"))
    assert deck.startswith(f"* cordial_lcmlc_x1 at tt_27C: A {word}, slew 3 ns, load 10 fF\n")
    assert "\nXdut a z vdd vddl vss cordial_lcmlc_x1\n" in deck
    assert "cornerMOSlv.lib mos_tt\n" in deck
    assert "\n.temp 27\n" in deck
    assert "\nCload z 0 1e-14\n" in deck
    assert "\n.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=2.4e-12\n" in deck
    assert "\ntran 5.05e-09 1.03e-06 0 5.05e-08\n" in deck


# the converter named

CELLS = CASES / "cells.toml"


@pytest.mark.parametrize("cell, step", [("cordial_lcmlc_x1", 1000e-9), ("cordial_lcmlc_x4", 800e-9),
                                        ("cordial_cmlc_x1", 1200e-9)])
def test_each_cell_takes_its_own_step(cell, step):
    corners, found = characterise.read_corners(CELLS, cell)
    assert [corner["name"] for corner in corners] == ["tt_27C"]
    assert found == pytest.approx(step)


def test_every_converter_of_the_table_has_a_step():
    for cell in cell_table.names("converter"):
        _, step = characterise.read_corners(ROOT / "signoff" / "cordial.toml", cell)
        assert step > 0, cell


def with_cells(tmp_path, change):
    path = tmp_path / "cells.toml"
    path.write_text(change(CELLS.read_text()))
    return path


X4_STEP = "step_ns = 800"


@pytest.mark.parametrize("step, passes", [("1e-6", True), ("0", False), ("-800", False), ('"800"', False),
                                          ("true", False), ("nan", False)])
def test_step_must_be_positive(tmp_path, step, passes):
    path = with_cells(tmp_path, lambda text: text.replace(X4_STEP, f"step_ns = {step}"))
    if passes:
        assert characterise.read_corners(path, "cordial_lcmlc_x4")[1] == pytest.approx(1e-15)
    else:
        with pytest.raises(characterise.CharacterisationError, match="cordial_lcmlc_x4 needs a positive step_ns"):
            characterise.read_corners(path, "cordial_lcmlc_x4")


@pytest.mark.parametrize("cell, change, message", [
    ("cordial_spare_lc", lambda text: text, "0 [[cell]] tables name cordial_spare_lc, not one"),
    ("cordial_lcmlc_x4", lambda text: text + '\n[[cell]]\nname = "cordial_lcmlc_x4"\nstep_ns = 900\n',
     "2 [[cell]] tables name cordial_lcmlc_x4, not one"),
    ("cordial_tiehi_vddl", lambda text: text, "cordial_tiehi_vddl needs a positive step_ns"),
    ("cordial_lcmlc_x4", lambda text: text.replace(X4_STEP, "step = 800"), "cordial_lcmlc_x4 needs a positive step_ns"),
    ("cordial_lcmlc_x4", lambda text: text.replace(X4_STEP, "step_ns = 800 ns"), "cells.toml: "),
])
def test_cell_without_its_step_fails(tmp_path, cell, change, message):
    with pytest.raises(characterise.CharacterisationError, match=re.escape(message)):
        characterise.read_corners(with_cells(tmp_path, change), cell)


def test_deck_names_its_cell():
    run = case_run("rise")
    deck = characterise.edge_deck("cordial_cmlc_x1", run, CORNER, Path("/cell.spice"))
    assert deck.startswith("* cordial_cmlc_x1 at tt_27C: A rising")
    assert "\nXdut a z vdd vddl vss cordial_cmlc_x1\n" in deck
    held = characterise.held_deck("cordial_lcmlc_x4", {"kind": "held", "state": "A"}, CORNER, Path("/cell.spice"))
    assert held.startswith("* cordial_lcmlc_x4 at tt_27C: A held at 0.4 V")
    assert "\nXdut a z vdd vddl vss cordial_lcmlc_x4\n" in held


def test_results_go_to_a_file_per_cell_and_corner(tmp_path):
    paths = {characterise.results_path(tmp_path, cell, corner) for cell in ("cordial_lcmlc_x1", "cordial_lcmlc_x4")
             for corner in ("tt_27C", "ss_m40C")}
    assert {path.name for path in paths} == {"cordial_lcmlc_x1_tt_27C.json", "cordial_lcmlc_x1_ss_m40C.json",
                                             "cordial_lcmlc_x4_tt_27C.json", "cordial_lcmlc_x4_ss_m40C.json"}


SUBCKT = ".subckt cordial_lcmlc_x4 A Z VDD VDDL VSS\nXM1 Z A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"


@pytest.mark.parametrize("text", [SUBCKT, SUBCKT.replace("A Z VDD", "A Z\n+ VDD"), SUBCKT.upper(),
                                  ".subckt cordial_lcmlc_x1 A Z VDD VDDL VSS\n.ends\n" + SUBCKT])
def test_ports_in_deck_order(tmp_path, text):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(text)
    characterise.check_ports(netlist, "cordial_lcmlc_x4")


@pytest.mark.parametrize("text, message", [
    (SUBCKT.replace("A Z VDD VDDL", "A Z VDDL VDD"), "cordial_lcmlc_x4 has the ports A Z VDDL VDD VSS, "
                                                      "the decks connect A Z VDD VDDL VSS"),
    (SUBCKT.replace(" VSS\n", "\n", 1), "has the ports A Z VDD VDDL, the decks"),
    (SUBCKT.replace("cordial_lcmlc_x4", "cordial_lcmlc_x1"), "defines cordial_lcmlc_x4 0 times, not once"),
    (SUBCKT + SUBCKT, "defines cordial_lcmlc_x4 2 times, not once"),
    (None, "cell.spice: "),
])
def test_ports_out_of_order_fail(tmp_path, text, message):
    netlist = tmp_path / "cell.spice"
    if text is not None:
        netlist.write_text(text)
    with pytest.raises(characterise.CharacterisationError, match=re.escape(message)):
        characterise.check_ports(netlist, "cordial_lcmlc_x4")


# waveforms

def test_rise_by_hand():
    found = characterise.edge_figures(wave("rise.txt"), case_run("rise"), CORNER)
    assert found["delay"] == pytest.approx(80e-9, rel=1e-9)
    assert found["transition"] == pytest.approx(6e-9, rel=1e-9)
    # VDD: 1 nA over the standing 1 nA for 100 ns, then the 3 uA pulse with its two 1 ns sides;
    # VDDL: 0.2 nA under its standing current for 25 ns and half that over the next 2.5 ns
    vdd_charge = 1e-9 * 100e-9 + (1e-9 + 2.999e-6) / 2 * 1e-9 + 2.999e-6 * 8e-9 + 2.999e-6 / 2 * 1e-9
    vddl_charge = -0.2e-9 * 25e-9 - 0.1e-9 * 2.5e-9
    assert found["energy"] == pytest.approx(1.2 * vdd_charge + 0.4 * vddl_charge - LOAD * 1.2 ** 2, rel=1e-9)
    assert found["energy"] == pytest.approx(18.1077e-15, rel=1e-5)
    assert found["input_charge"] == pytest.approx(4e-15, rel=1e-9)
    assert characterise.capacitance(found["input_charge"], CORNER["vddl"]) == pytest.approx(10e-15)


def test_fall_keeps_the_load_energy():
    rise = characterise.edge_figures(wave("rise.txt"), case_run("rise"), CORNER)
    fall = characterise.edge_figures(wave("fall.txt"), case_run("fall"), CORNER)
    assert fall["delay"] == pytest.approx(80e-9, rel=1e-9)
    assert fall["transition"] == pytest.approx(6e-9, rel=1e-9)
    assert fall["energy"] - rise["energy"] == pytest.approx(LOAD * 1.2 ** 2, rel=1e-9)
    assert fall["input_charge"] == pytest.approx(-4e-15, rel=1e-9)


def test_edge_in_the_wrong_direction_fails():
    with pytest.raises(characterise.CharacterisationError, match="A passes 0.2 V 0 times up and 1 times back"):
        characterise.edge_figures(wave("fall.txt"), case_run("rise"), CORNER)


def test_glitch_fails(tmp_path):
    def glitch(lines):
        # Z dips to 0.9 V at 500 ns, after its rise
        return lines[:-1] + [" 5.00000000e-07  4.00000000e-01  9.00000000e-01  0 -1e-09 -3e-10"] + lines[-1:]

    path = with_lines(tmp_path, glitch)
    with pytest.raises(characterise.CharacterisationError, match="Z passes 0.96 V 2 times up and 1 times back"):
        characterise.edge_figures(characterise.read_wave(path, END), case_run("rise"), CORNER)


def test_stuck_output_fails(tmp_path):
    def stuck(lines):
        return [line if number < 6 else re.sub(r"^(\s*\S+\s+\S+\s+)\S+", r"\g<1>0", line)
                for number, line in enumerate(lines)]

    path = with_lines(tmp_path, stuck)
    with pytest.raises(characterise.CharacterisationError, match="Z passes 0.24 V 0 times up"):
        characterise.edge_figures(characterise.read_wave(path, END), case_run("rise"), CORNER)


# A may cross 5 ps (a thousandth of the ramp) from where the deck puts it; a longer step moves the
# deck's crossing by a fiftieth of the change
@pytest.mark.parametrize("shift, passes", [(245e-12, True), (255e-12, False), (-245e-12, True), (-255e-12, False)])
def test_input_crossing_limit(shift, passes):
    run = case_run("rise", step=STEP + shift)
    if passes:
        characterise.edge_figures(wave("rise.txt"), run, CORNER)
    else:
        with pytest.raises(characterise.CharacterisationError, match="A passes half its swing at 2.5e-08 s"):
            characterise.edge_figures(wave("rise.txt"), run, CORNER)


@pytest.mark.parametrize("last, passes", [(END * 0.99991, True), (END * 0.99989, False)])
def test_waveform_end_limit(tmp_path, last, passes):
    def ended(lines):
        return lines[:-1] + [re.sub(r"^\s*\S+", f" {last:.8e}", lines[-1])]

    path = with_lines(tmp_path, ended)
    if passes:
        characterise.read_wave(path, END)
    else:
        with pytest.raises(characterise.CharacterisationError, match="must run from 0 s to 1.03e-06 s"):
            characterise.read_wave(path, END)


@pytest.mark.parametrize("change, message", [
    (lambda lines: [], "line 1: expected the columns"),
    (lambda lines: lines[:1], "must run from 0 s to 1.03e-06 s, found no points"),
    (lambda lines: ["time v(a) v(z) i(va) i(vdd) i(vvddl)"] + lines[1:], "line 1: expected the columns"),
    (lambda lines: lines[:3] + [lines[3].replace("2.00000000e-01", "2.0O000000e-01")] + lines[4:], "line 4: not a number"),
    (lambda lines: lines[:3] + [lines[3].replace("2.00000000e-01", "nan")] + lines[4:], "line 4: not a finite number"),
    (lambda lines: lines[:3] + [lines[3].rsplit(maxsplit=1)[0]] + lines[4:], "line 4: expected 6 numbers"),
    (lambda lines: lines[:4] + [lines[3]] + lines[4:], "line 5: time 2.5e-08 s does not follow 2.5e-08 s"),
    (lambda lines: lines[:-1], "must run from 0 s to 1.03e-06 s, found 0 s to 1.1e-07 s"),
])
def test_garbled_waveform_fails(tmp_path, change, message):
    path = with_lines(tmp_path, change)
    with pytest.raises(characterise.CharacterisationError, match=re.escape(message)):
        characterise.read_wave(path, END)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(characterise.CharacterisationError, match="is missing, so ngspice wrote no waveform"):
        characterise.read_wave(tmp_path / "wave.txt", END)


def test_charge_takes_off_the_standing_current():
    assert characterise.charge([0, 1, 3], [5, 5, 2]) == pytest.approx(3 + 3)
    assert characterise.charge([0, 2], [1, 1]) == 0


# operating points

HELD_VALUES = {"held_vdd_a": 5.949211e-08, "held_vddl_a": 2.679861e-11, "held_a_a": -4.31288e-12,
               "held_vss_a": -5.95146e-08, "held_z_v": 4.540529e-08}


def test_held_log():
    values = characterise.read_values(CASES / "held_log.txt", characterise.HELD_NAMES)
    assert values == HELD_VALUES
    found = characterise.held_figures(values, {"kind": "held", "state": "!A"}, CORNER)
    assert found["leakage"] == pytest.approx(1.2 * 5.949211e-08 + 0.4 * 2.679861e-11)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("held_vddl_a = 2.679861e-11\n", ""), "no line 'held_vddl_a = number'"),
    (lambda text: text + "held_z_v = 1\n", "held_z_v is printed 2 times"),
    (lambda text: text.replace("5.949211e-08", "5.9x9211e-08"), "held_vdd_a is not a number"),
    (lambda text: text.replace("5.949211e-08", "inf"), "held_vdd_a is not finite"),
])
def test_garbled_log_fails(tmp_path, change, message):
    path = tmp_path / "ngspice.log"
    path.write_text(change((CASES / "held_log.txt").read_text()))
    with pytest.raises(characterise.CharacterisationError, match=message):
        characterise.read_values(path, characterise.HELD_NAMES)


def test_missing_log_fails(tmp_path):
    with pytest.raises(characterise.CharacterisationError, match="is missing, so ngspice wrote no log"):
        characterise.read_values(tmp_path / "ngspice.log", characterise.HELD_NAMES)


# Z must hold within 10% of its rail, 0.12 V of VSS with A low and of VDD with A high
@pytest.mark.parametrize("state, z, passes", [
    ("!A", 0.1199, True), ("!A", 0.1201, False), ("A", 1.0801, True), ("A", 1.0799, False),
])
def test_held_level_limit(state, z, passes):
    values = HELD_VALUES | {"held_z_v": z}
    run = {"kind": "held", "state": state}
    if passes:
        characterise.held_figures(values, run, CORNER)
    else:
        with pytest.raises(characterise.CharacterisationError, match=f"Z is at {z:g} V"):
            characterise.held_figures(values, run, CORNER)


def test_negative_leakage_fails():
    values = HELD_VALUES | {"held_vdd_a": -1e-12, "held_vddl_a": 1e-12, "held_vss_a": 4.31288e-12}
    with pytest.raises(characterise.CharacterisationError, match="not positive"):
        characterise.held_figures(values, {"kind": "held", "state": "!A"}, CORNER)


# the four currents of the recorded point sum to -0.00427 pA, against a tolerance of 0.01 pA plus
# 1e-6 of the VSS current, 0.0695 pA
@pytest.mark.parametrize("vss, passes", [(-5.951453e-08, True), (-5.951452e-08, False),
                                         (-5.951466e-08, True), (-5.951467e-08, False)])
def test_held_currents_must_sum_to_zero(vss, passes):
    values = HELD_VALUES | {"held_vss_a": vss}
    run = {"kind": "held", "state": "!A"}
    if passes:
        characterise.held_figures(values, run, CORNER)
    else:
        with pytest.raises(characterise.CharacterisationError, match="A held with !A: the currents into the cell"):
            characterise.held_figures(values, run, CORNER)


# picks

@pytest.mark.parametrize("rise, fall", [(9.2e-15, 9.1e-15), (9.1e-15, 9.2e-15)])
def test_pin_capacitance_is_the_greater(rise, fall):
    assert characterise.pin_capacitance(rise, fall) == 9.2e-15


@pytest.mark.parametrize("weights", [(1.2e-6, 1.1e-6), (1.1e-6, 1.2e-6)])
def test_settling_step_is_the_longest(weights):
    assert characterise.settling_step(1e-6, list(weights)) == 1.2e-6
    assert characterise.settling_step(1.3e-6, list(weights)) == 1.3e-6


def test_steps_from_each_load_and_the_nominal_load():
    first = {}
    for load in characterise.LOADS_FF:
        # the rise weighs more at light loads and the fall at heavy ones
        first["rise", load] = {"delay": 250e-9 - load * 1e-9, "transition": 2e-9}
        first["fall", load] = {"delay": 230e-9 + load * 1e-9, "transition": 1e-9}
    steps, light = characterise.steps_from(first, 1e-6)
    assert steps[0] == pytest.approx(4 * 250e-9 + 5 * 2e-9)
    assert steps[10] == 1e-6
    assert steps[100] == pytest.approx(4 * 330e-9 + 5 * 1e-9)
    assert light == pytest.approx(4 * 248e-9 + 5 * 2e-9)
    assert characterise.quick_slew(light) == pytest.approx(light / 200)
    assert characterise.abstol(light, 1.2) == pytest.approx(2e-15 * 1.2 / light / 1000)


@pytest.mark.parametrize("new, settled", [(1.00099e-6, True), (1.00101e-6, False), (0.99901e-6, True), (0.99899e-6, False)])
def test_step_repeat_limit(new, settled):
    assert characterise.repeats(1e-6, new) is settled


def test_interpolate_between_loads():
    points = {0: 10.0, 5: 20.0, 10: 40.0}
    assert characterise.interpolate(points, 2) == pytest.approx(14)
    assert characterise.interpolate(points, 7.5) == pytest.approx(30)
    assert characterise.interpolate(points, 15) == pytest.approx(60)


# results

def results(tmp_path, change=None, corner=CORNER):
    data = json.loads((CASES / "results.json").read_text())
    data |= {key: corner[key] for key in ("process", "vdd", "vddl", "temp")} | {"corner": corner["name"]}
    if change:
        change(data)
    path = tmp_path / "results.json"
    path.write_text(json.dumps(data))
    return path


def test_results_read_back(tmp_path):
    found = characterise.read_results(results(tmp_path), CELL, CORNER)
    assert found["slews_ns"] == [1, 3, 10, 30, 100, 300, 1000]
    assert found["loads_ff"] == [0, 5, 10, 20, 40, 70, 100]
    assert found["cell_rise_ns"][0][0] == pytest.approx(174.4013829)
    assert found["fall_power_fj"][6][6] == pytest.approx(-141.109, abs=1e-3)
    assert found["leakage_pw"]["!A"] == pytest.approx(71396.16, abs=0.01)


def test_results_of_another_cell_fail(tmp_path):
    path = results(tmp_path)
    with pytest.raises(characterise.CharacterisationError,
                       match=re.escape("holds cordial_lcmlc_x1 at tt_27C (tt), not cordial_lcmlc_x4 at tt_27C (tt)")):
        characterise.read_results(path, "cordial_lcmlc_x4", CORNER)


# the corner's voltages must match to 1 nV
@pytest.mark.parametrize("offset, passes", [(0.9e-9, True), (1.1e-9, False)])
def test_results_corner_limit(tmp_path, offset, passes):
    path = results(tmp_path, lambda data: data.update(vddl=CORNER["vddl"] + offset))
    if passes:
        characterise.read_results(path, CELL, CORNER)
    else:
        with pytest.raises(characterise.CharacterisationError, match="characterised at vddl 0.4, the corner has 0.4"):
            characterise.read_results(path, CELL, CORNER)


def _set(key, value):
    return lambda data: data.update({key: value})


def _cell(key, row, column, value):
    def change(data):
        data[key][row][column] = value
    return change


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("fall_power_fj"), "expected the keys"),
    (_set("extra", 1), "expected the keys"),
    (_set("corner", "ss_m40C"), "holds cordial_lcmlc_x1 at ss_m40C (tt), not cordial_lcmlc_x1 at tt_27C (tt)"),
    (_set("process", "ss"), "not cordial_lcmlc_x1 at tt_27C (tt)"),
    (_set("temp", -40), "characterised at temp -40, the corner has 27"),
    (_set("vdd", "1.2"), "vdd is not a finite number"),
    (_set("slews_ns", [1, 3, 3, 30, 100, 300, 1000]), "slews_ns does not rise"),
    (_set("slews_ns", [0, 3, 10, 30, 100, 300, 1000]), "slews_ns[0] is 0, not positive"),
    (_set("loads_ff", [-5, 5, 10, 20, 40, 70, 100]), "loads_ff[0] is -5, below 0"),
    (_set("loads_ff", [0]), "loads_ff is not a list of two or more numbers"),
    (lambda data: data["cell_fall_ns"].pop(), "cell_fall_ns is not a table of 7 by 7"),
    (lambda data: data["rise_power_fj"][2].pop(), "rise_power_fj is not a table of 7 by 7"),
    (_cell("cell_rise_ns", 3, 4, 0), "cell_rise_ns[3][4] is 0, not positive"),
    (_cell("fall_transition_ns", 1, 2, -0.1), "fall_transition_ns[1][2] is -0.1, not positive"),
    (_cell("rise_power_fj", 0, 0, None), "rise_power_fj[0][0] is not a finite number"),
    (_set("rise_capacitance_ff", 0), "rise_capacitance_ff is 0, not positive"),
    (_set("leakage_pw", {"A": 1}), "leakage_pw must give the states A, !A"),
    (lambda data: data["leakage_pw"].update({"A": -2}), "leakage_pw A is -2, not positive"),
])
def test_garbled_results_fail(tmp_path, change, message):
    path = results(tmp_path, change)
    with pytest.raises(characterise.CharacterisationError, match=re.escape(message)):
        characterise.read_results(path, CELL, CORNER)


def test_unreadable_results_fail(tmp_path):
    path = tmp_path / "results.json"
    path.write_text((CASES / "results.json").read_text()[:-200])
    with pytest.raises(characterise.CharacterisationError, match="results.json: "):
        characterise.read_results(path, CELL, CORNER)
    with pytest.raises(characterise.CharacterisationError, match="is missing, so cordial_lcmlc_x1 has not been characterised at tt_27C"):
        characterise.read_results(tmp_path / "absent.json", CELL, CORNER)


# ngspice

def kit_folder(folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(characterise.spiceinit_text())
    return folder


def test_ngspice_error_fails(tmp_path):
    folder = kit_folder(tmp_path)
    (folder / characterise.DECK_FILE).write_text("* broken\nXdut a b no_such_cell\n.end\n")
    with pytest.raises(characterise.CharacterisationError, match="ngspice"):
        characterise.run_ngspice(folder)


def test_ngspice_warning_fails(tmp_path):
    folder = kit_folder(tmp_path)
    (folder / characterise.DECK_FILE).write_text("* warns\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n"
                                                 "echo warning: made up\n.endc\n.end\n")
    with pytest.raises(characterise.CharacterisationError, match="warning: made up"):
        characterise.run_ngspice(folder)


def test_failed_run_leaves_no_results(tmp_path):
    kit_folder(tmp_path)
    netlist = tmp_path / "broken.spice"
    netlist.write_text(".subckt cordial_lcmlc_x1 A Z VDD VDDL VSS\nXM1 Z A VSS VSS no_such_model\n.ends\n")
    stale = characterise.results_path(tmp_path / "work", CELL, "tt_27C")
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")
    with pytest.raises(characterise.CharacterisationError, match="ngspice exited with 1"):
        characterise.main(["--cell", CELL, "--netlist", str(netlist), "--work", str(tmp_path / "work"),
                           "--corner", "tt_27C", "--jobs", "2"])
    assert not stale.exists()
    assert (tmp_path / "work" / CELL / "tt_27C").is_dir()


def test_cell_must_be_named(tmp_path, capsys):
    with pytest.raises(SystemExit):
        characterise.main(["--work", str(tmp_path / "work"), "--corner", "tt_27C"])
    assert "--cell" in capsys.readouterr().err


def test_cell_without_a_table_fails_before_any_run(tmp_path):
    netlist = tmp_path / "spare.spice"
    netlist.write_text(SUBCKT.replace("cordial_lcmlc_x4", "cordial_spare_lc"))
    with pytest.raises(characterise.CharacterisationError, match=re.escape("0 [[cell]] tables name cordial_spare_lc")):
        characterise.main(["--cell", "cordial_spare_lc", "--netlist", str(netlist), "--work", str(tmp_path / "work")])
    assert not (tmp_path / "work").exists()


def test_netlist_defaults_to_the_extracted_cell(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "EXTRACTED", tmp_path / "extracted")
    with pytest.raises(characterise.CharacterisationError, match=re.escape("extracted/cordial_lcmlc_x4.spice is missing")):
        characterise.main(["--cell", "cordial_lcmlc_x4", "--work", str(tmp_path / "work")])


def test_netlist_of_another_cell_fails_before_any_run(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(SUBCKT.replace("cordial_lcmlc_x4", "cordial_lcmlc_x1"))
    with pytest.raises(characterise.CharacterisationError, match="defines cordial_lcmlc_x4 0 times"):
        characterise.main(["--cell", "cordial_lcmlc_x4", "--netlist", str(netlist), "--work", str(tmp_path / "work")])
    assert not (tmp_path / "work").exists()


# the held operating points of each converter's schematic at each corner, as the characterisation runs them

@pytest.mark.parametrize("cell", cell_table.names("converter"))
@pytest.mark.parametrize("name, state", [("tt_27C", "A"), ("tt_27C", "!A"), ("ss_m40C", "A"), ("ss_m40C", "!A")])
def test_held_point_of_the_schematic_sums_to_zero(tmp_path, cell, name, state):
    corners, _ = characterise.read_corner_list(ROOT / "signoff" / "cordial.toml", [name])
    netlist = tmp_path / f"{cell}.spice"
    netlist.write_text(re.sub(r"(?m)^M", "XM", (ROOT / "cells" / f"{cell}.cdl").read_text()))
    characterise.check_ports(netlist, cell)
    run = {"kind": "held", "state": state}
    folder = kit_folder(tmp_path / "held")
    characterise.prepare(folder, cell, run, corners[0], netlist, characterise.spiceinit_text())
    characterise.run_ngspice(folder)
    assert characterise.measure(folder, run, corners[0])["leakage"] > 0


# one delay and one energy of each edge against a second deck that ngspice measures itself, on the
# schematic at ss_m40C, where the rising delay is six times shorter than the falling one

SECOND_DECK = """* one edge of cordial_lcmlc_x1, measured by ngspice
.lib {models} mos_ss
.temp -40
.include lcmlc_x1.spice
vsupply vdd 0 1.2
vlow vddl 0 0.4
vin a 0 pulse({old} {new} {start} {ramp} {ramp} 1 10)
xcell a z vdd vddl 0 cordial_lcmlc_x1
cload z 0 {load}
.tran 0.2n {stop} 0 0.2n
.meas tran delay TRIG v(a) VAL=0.2 {edge}=1 TARG v(z) VAL=0.6 {edge}=1
.meas tran q_vdd INTEG i(vsupply) FROM=0 TO={stop}
.meas tran q_vddl INTEG i(vlow) FROM=0 TO={stop}
.meas tran i_vdd_end FIND i(vsupply) AT={stop}
.meas tran i_vddl_end FIND i(vlow) AT={stop}
.end
"""


def test_edges_agree_with_a_second_deck(tmp_path):
    corner = {"name": "ss_m40C", "process": "ss", "vdd": 1.2, "temp": -40.0, "vddl": 0.4}
    slew, load = 10e-9, 20e-15
    netlist = tmp_path / "lcmlc_x1.spice"
    # the kit's devices are subcircuits, so the schematic's M cards become X cards, as signoff does
    netlist.write_text(re.sub(r"(?m)^M", "XM", (ROOT / "cells" / "cordial_lcmlc_x1.cdl").read_text()))
    pool = characterise.Pool(tmp_path / "work", CELL, corner, netlist, 2)
    runs = [characterise.edge_run("edge", edge, slew, load, STEP, STEP, 1.2) for edge in ("rise", "fall")]
    found = dict(zip(("rise", "fall"), pool.batch(runs)))

    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib")
    ramp = slew / 0.6
    start, stop = 20e-9 + ramp / 2, 20e-9 + 2 * ramp + STEP
    for edge, old, new in (("rise", 0, 0.4), ("fall", 0.4, 0)):
        folder = kit_folder(tmp_path / edge)
        shutil.copy(netlist, folder)
        (folder / "second.sp").write_text(SECOND_DECK.format(models=models, old=old, new=new, start=start, ramp=ramp,
                                                             load=load, stop=stop, edge=edge.upper()))
        result = subprocess.run(["ngspice", "-b", "second.sp"], cwd=folder, capture_output=True, text=True,
                                env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
        log = result.stdout + result.stderr
        assert result.returncode == 0, log[-2000:]
        values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", log)}

        energy = -1.2 * (values["q_vdd"] - values["i_vdd_end"] * stop) - 0.4 * (values["q_vddl"] - values["i_vddl_end"] * stop)
        if edge == "rise":
            energy -= load * 1.2 ** 2
        assert found[edge]["delay"] == pytest.approx(values["delay"], rel=0.01), edge
        assert found[edge]["energy"] == pytest.approx(energy, rel=0.02), edge

    assert found["fall"]["delay"] > 4 * found["rise"]["delay"]
    assert found["fall"]["energy"] < 0 < found["rise"]["energy"]
