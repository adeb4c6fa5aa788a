import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

import bench_post
from bench_post import ANY_FIGURE, with_value

import characterise_tie
from characterise import CharacterisationError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tie"
POST = ROOT / "benches" / "tie.py"
FIGURE = re.compile(r"(?m)^y_drop_mv = (\S+)$")


def limit_mv():
    limits = tomllib.loads((ROOT / "signoff" / "cordial.limits.toml").read_text())
    rows = [row for row in limits["spec"] if row["name"] == "tie_level"]
    assert len(rows) == 1 and rows[0]["figure"] == "tie.y_drop_mv"
    return rows[0]["max"]



def with_levels(vddl, y, drop):
    text = (CASES / "run_log.txt").read_text()
    for name, word in (("tie_vddl_v", vddl), ("tie_y_v", y), ("tie_drop_v", drop)):
        text = with_value(text, name, word)
    return text


def run_post(folder, text=None):
    return bench_post.run_post(POST, folder, text)


def figure(result):
    assert result.returncode == 0, result.stderr
    assert len(ANY_FIGURE.findall(result.stdout)) == 1, result.stdout
    return float(FIGURE.search(result.stdout)[1])


# post script

def test_recorded_run(tmp_path):
    # tt_27C on the extracted cells: the converter lifts Y 0.375 mV above VDDL
    assert figure(run_post(tmp_path, (CASES / "run_log.txt").read_text())) == -0.375309


@pytest.mark.parametrize("y, drop, expected, meets", [
    ("0.39501", "0.00499", 4.99, True),
    ("0.39499", "0.00501", 5.01, False),
])
def test_either_side_of_the_limit(tmp_path, y, drop, expected, meets):
    found = figure(run_post(tmp_path, with_levels("0.4", y, drop)))
    assert found == pytest.approx(expected, abs=1e-9)
    assert (found <= limit_mv()) == meets


@pytest.mark.parametrize("change, message", [
    pytest.param(lambda text: with_value(text, "tie_y_v", "2.10.37e-01"), "not a number", id="garbled"),
    pytest.param(lambda text: with_value(text, "tie_drop_v", "nan"), "not finite", id="nan"),
    pytest.param(lambda text: re.sub(r"(?m)^tie_drop_v.*\n", "", text), "no line 'tie_drop_v = number'",
                 id="no_drop"),
    pytest.param(lambda text: text.split("tie_y_v")[0], "no line 'tie_y_v = number'", id="truncated"),
    pytest.param(lambda text: text + text, "printed 2 times", id="repeated"),
    pytest.param(lambda text: with_value(text, "tie_drop_v", "3.753091444e-04"), "does not match",
                 id="sign_flipped"),
    pytest.param(lambda text: with_levels("0", "0", "0"), "had no supply", id="no_vddl"),
    # 0.0104 pA off, where the sum may stray 0.0103 pA from zero
    pytest.param(lambda text: with_value(text, "tie_ivss_pa", "-3.036823753e+02"),
                 "the tie and its load: the currents into the cell", id="unbalanced"),
    pytest.param(None, "is missing", id="missing"),
])
def test_bad_output_prints_no_figure(tmp_path, change, message):
    text = change((CASES / "run_log.txt").read_text()) if change else None
    result = run_post(tmp_path, text)
    assert result.returncode != 0
    assert message in result.stderr
    assert not ANY_FIGURE.search(result.stdout)


# the deck with its post script, as signoff runs them

def ngspice(folder, deck):
    return bench_post.run_ngspice(folder, deck)


def run_bench(folder, header):
    title, body = (ROOT / "benches" / "tie.sp").read_text().split("\n", 1)
    (folder / "bench.sp").write_text(f"{title}\n{header}{body}")
    (folder / "run.log").write_text(ngspice(folder, "bench.sp"))
    return figure(run_post(folder))


# a resistor in place of the tie and a current source in place of the converter input: a current
# drawn out of Y lowers it by I x R, and one pushed in lifts it
STAND_IN = """
.param vdd=1.2 vddl=0.3 iload={iload}
.subckt cordial_tiehi_vddl Y VDD VDDL VSS
Rpull VDDL Y 2Meg
.ends
.subckt cordial_lcmlc_x1 A Z VDD VDDL VSS
Iinput A VSS {{iload}}
Rout Z VSS 1Meg
.ends
"""


@pytest.mark.parametrize("iload, drop_mv", [("1.5n", 3.0), ("2.6n", 5.2), ("-0.5n", -1.0)])
def test_stand_in_drop_matches_hand_value(tmp_path, iload, drop_mv):
    assert run_bench(tmp_path, STAND_IN.format(iload=iload)) == pytest.approx(drop_mv, rel=1e-4)


def test_missing_load_fails(tmp_path):
    title, body = (ROOT / "benches" / "tie.sp").read_text().split("\n", 1)
    header = STAND_IN.format(iload="1n").split(".subckt cordial_lcmlc_x1")[0]
    (tmp_path / "bench.sp").write_text(f"{title}\n{header}{body}")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True)
    (tmp_path / "run.log").write_text(result.stdout)
    assert not ANY_FIGURE.search(run_post(tmp_path).stdout)


# The schematics at tt and 27 C, against a second simulation written apart from the bench: the
# converter alone with A held at VDDL gives the current that it pushes into A, and the tie alone,
# fed that current into Y, gives the level of Y.

COMPARED_VDDL = 0.20

CONVERTER_ALONE = """* cordial_lcmlc_x1 with A held at VDDL
.lib {models} mos_tt
.temp 27
.include lcmlc_x1.spice
vsupply vdd 0 1.2
vlow vddl 0 {vddl}
vinput a 0 {vddl}
xconverter a z vdd vddl 0 cordial_lcmlc_x1
.control
op
let into_a_pa = i(vinput) * 1e12
print into_a_pa
.endc
.end
"""

TIE_FED = """* cordial_tiehi_vddl with a current pushed into Y
.lib {models} mos_tt
.temp 27
.include tiehi_vddl.spice
vsupply vdd 0 1.2
vlow vddl 0 {vddl}
ifeed 0 y {current}
xtie y vdd vddl 0 cordial_tiehi_vddl
.control
op
let fed_drop_mv = (v(vddl) - v(y)) * 1000
print fed_drop_mv
.endc
.end
"""


def kit_models(folder):
    """Write the kit's start-up file, with one thread, into folder and return its MOS model library."""
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice")
    (folder / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "\nset num_threads=1\n")
    return kit / "models" / "cornerMOSlv.lib"


def schematic(name):
    # the kit's devices are subcircuits, so the schematic's M cards become X cards, as signoff does
    return re.sub(r"(?m)^M", "XM", (ROOT / "cells" / f"cordial_{name}.cdl").read_text())


def test_schematic_drop_matches_a_second_simulation(tmp_path):
    models = kit_models(tmp_path)
    for name in ("lcmlc_x1", "tiehi_vddl"):
        (tmp_path / f"{name}.spice").write_text(schematic(name))
    header = (f".lib {models} mos_tt\n.temp 27\n.param vdd=1.2 vddl={COMPARED_VDDL}\n"
              ".include lcmlc_x1.spice\n.include tiehi_vddl.spice\n")
    bench = run_bench(tmp_path, header)

    (tmp_path / "alone.sp").write_text(CONVERTER_ALONE.format(models=models, vddl=COMPARED_VDDL))
    into_a = float(re.search(r"(?m)^into_a_pa = (\S+)$", ngspice(tmp_path, "alone.sp"))[1])
    (tmp_path / "fed.sp").write_text(TIE_FED.format(models=models, vddl=COMPARED_VDDL, current=f"{into_a}p"))
    fed = float(re.search(r"(?m)^fed_drop_mv = (\S+)$", ngspice(tmp_path, "fed.sp"))[1])

    # the converter pushes current into A at this corner, so Y stands above VDDL
    assert into_a > 0
    assert bench < 0
    assert bench == pytest.approx(fed, rel=0.05)


# leakage of the Liberty: every supply's current at its own voltage, once Y is seen at VDDL

CORNER = {"name": "tt_27C", "process": "tt", "vdd": 1.2, "temp": 27.0, "vddl": 0.21}


def test_leakage_by_hand():
    values = {"tie_vdd_a": 5e-12, "tie_vddl_a": 2e-12, "tie_vss_a": -7e-12, "tie_y_v": 0.2099}
    found = characterise_tie.figures(values, CORNER)
    assert found["leakage_pw"] == pytest.approx(1.2 * 5 + 0.21 * 2, rel=1e-9)
    assert found["y_v"] == 0.2099


@pytest.mark.parametrize("change, message", [
    ({"tie_y_v": 0.188}, "not within 10% of VDDL"),
    ({"tie_y_v": 0.232}, "not within 10% of VDDL"),
    ({"tie_vdd_a": -1e-12, "tie_vss_a": -1e-12}, "not positive"),
    # 0.011 pA off, where the sum may stray 0.01 pA from zero
    ({"tie_vss_a": -7.011e-12}, "the operating point: the currents into the cell"),
])
def test_leakage_refused(change, message):
    values = {"tie_vdd_a": 5e-12, "tie_vddl_a": 2e-12, "tie_vss_a": -7e-12, "tie_y_v": 0.2099} | change
    with pytest.raises(CharacterisationError, match=message):
        characterise_tie.figures(values, CORNER)
